divide-by-2 and its c2c: edge count over input frequency
.include header.spice
.include spice/div2.sp
.include spice/c2c.sp
.options method=trap
.param fin=2000

vdd vdd 0 {vdd}
vmdiv vdd vdd_div 0

* bias diodes as the bias block makes them
Ibs vdd vbns {20u/rscale}
Nbs vbns vbns 0 0 nmos_lvt l=40n nfin=2
Ibd vdd vbnd {20u/rscale}
Nbd vbnd vbnd 0 0 nmos_lvt l=40n nfin=2
Ibc vdd vbnc {20u/rscale}
Nbc vbnc vbnc 0 0 nmos_lvt l=40n nfin=2

* cml stage standing in for the oscillator, 500 ohm and 0.5 mA
vgp gp 0 dc {vdd-0.125} sin({vdd-0.125} 0.15 {fin*1e6})
vgn gn 0 dc {vdd-0.125} sin({vdd-0.125} -0.15 {fin*1e6})
Rs1 vdd srcn {500*rscale}
Rs2 vdd srcp {500*rscale}
Ns1 srcn gp stail 0 nmos_slvt l=20n nfin=24
Ns2 srcp gn stail 0 nmos_slvt l=20n nfin=24
Nst stail vbns 0 0 nmos_lvt l=40n nfin=50
* next ring stage and the output c2c
Cls1 srcp 0 {2f*cscale}
Cls2 srcn 0 {2f*cscale}

Xdiv srcp srcn dp dn vbnd vdd_div 0 div2
* kick off the symmetric start, as noise does
Ik dp 0 pulse(0 20u 20p 10p 10p 50p 1)
Xc2c dp dn vdd ck ckb vbnc vdd 0 c2c

* tspc clock input and a matching load
Nlp1 ld1 ck vdd vdd pmos_lvt l=20n nfin=2
Nln1 ld1 ck 0 0 nmos_lvt l=20n nfin=2
Nlp2 ld2 ckb vdd vdd pmos_lvt l=20n nfin=2
Nln2 ld2 ckb 0 0 nmos_lvt l=20n nfin=2
Cl1 ld1 0 {1f*cscale}
Cl2 ld2 0 {1f*cscale}

.control
let fmax = 0
let chain = 1
let pdiv = 0
foreach f 2000 3500 5000 6500 7500 9000 10500 12000 14000 16000 18000 22000 26000
  alterparam fin = $f
  reset
  let per = 1e-6/$f
  let tset = 1.5e-9 + 8*per
  let tstop = tset + 32*per
  let tmx = per/100
  if tmx > 1e-12
    let tmx = 1e-12
  end
  tran $&tmx $&tstop 0 $&tmx
  let vh = mean(v(vdd))/2
  let np = length(time)
  let tw = time[1,np-1] ge tset
  let s = (v(srcp) - v(srcn)) gt 0
  let r = s[1,np-1]*(1-s[0,np-2])
  let nin = mean(r*tw)*(np-1)
  let s = (v(dp) - v(dn)) gt 0.05
  let r = s[1,np-1]*(1-s[0,np-2])
  let ndiv = mean(r*tw)*(np-1)
  let s = v(ck) gt vh
  let r = s[1,np-1]*(1-s[0,np-2])
  let nck = mean(r*tw)*(np-1)
  let ok = (abs(nin - 32) lt 0.5) * (abs(ndiv - 16) lt 0.5) * (abs(nck - 16) lt 0.5)
  let chain = chain*ok
  if chain > 0.5
    let fmax = $f/1000
  end
  echo "div_ok_$f = $&ok"
  echo "count_$f: in $&nin div2 $&ndiv c2c $&nck"
  if $f = 3500
    meas tran idiv avg i(vmdiv) from=$&tset to=$&tstop
    let pdiv = idiv*mean(v(vdd))*1e6
  end
end
echo "fmax_div_ghz = $&fmax"
echo "power_div2_uw = $&pdiv"
echo bench_end
.endc
.end
