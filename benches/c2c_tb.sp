c2c: duty, delay and power into 10 fF, and enable without runt pulses
.include header.spice
.include spice/c2c.sp
.options method=trap
.param fin=4000
.param tog=1

vdd vdd 0 {vdd}
vmc vdd vdd_c2c 0

Ibs vdd vbns {20u/rscale}
Nbs vbns vbns 0 0 nmos_lvt l=40n nfin=2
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
Cls1 srcp 0 {2f*cscale}
Cls2 srcn 0 {2f*cscale}

* enable from an inverter; its edges move 31 ps a cycle against the 4 GHz clock
ven enin 0 pwl(0 {vdd*tog} 1.0000n {vdd*tog} 1.0200n 0 1.6405n 0 1.6605n {vdd*tog} 2.2810n {vdd*tog}
+ 2.3010n 0 2.9215n 0 2.9415n {vdd*tog} 3.5620n {vdd*tog} 3.5820n 0 4.2025n 0 4.2225n {vdd*tog}
+ 4.8430n {vdd*tog} 4.8630n 0 5.4835n 0 5.5035n {vdd*tog} 6.1240n {vdd*tog} 6.1440n 0 6.7645n 0
+ 6.7845n {vdd*tog} 7.4050n {vdd*tog} 7.4250n 0 8.0455n 0 8.0655n {vdd*tog} 8.6860n {vdd*tog}
+ 8.7060n 0 9.3265n 0 9.3465n {vdd*tog} 9.9670n {vdd*tog} 9.9870n 0 10.6075n 0 10.6275n {vdd*tog})
Nep en enin vdd vdd pmos_lvt l=20n nfin=2
Nen en enin 0 0 nmos_lvt l=20n nfin=2

Xc2c srcp srcn en out outb vbnc vdd_c2c 0 c2c
Cl1 out 0 {10f*cscale}
Cl2 outb 0 {10f*cscale}
Bdif dif 0 v=v(srcp)-v(srcn)

.control
* enable held high (tog=0 holds the inverter's input low)
alterparam tog = 0
alterparam fin = 3000
reset
tran 0.5p 9.5n 0 0.5p
let vh = mean(v(vdd))/2
set vh = "$&vh"
meas tran tin3 when v(dif)=0 rise=1 from=1.5n
meas tran tout3 when v(out)=$vh rise=1 from=$&tin3
let dl3 = (tout3 - tin3)*1e12
set dl3 = "$&dl3"
linearize v(out)
let w = time ge 1.5e-9
let duty3 = 100*mean((v(out) gt $vh)*w)/mean(w)
set duty3 = "$&duty3"

alterparam fin = 4000
reset
tran 0.5p 9.5n 0 0.5p
meas tran tin4 when v(dif)=0 rise=1 from=1.5n
meas tran tout4 when v(out)=$vh rise=1 from=$&tin4
let dl4 = (tout4 - tin4)*1e12
set dl4 = "$&dl4"
meas tran ic2c avg i(vmc) from=1.5n to=9.5n
let pc2c = ic2c*mean(v(vdd))*1e6
set pc2c = "$&pc2c"
linearize v(out)
let w = time ge 1.5e-9
let duty4 = 100*mean((v(out) gt $vh)*w)/mean(w)
echo "duty_pct_3g = $duty3"
echo "duty_pct_4g = $&duty4"
echo "delay_ps_3g = $dl3"
echo "delay_ps = $dl4"
echo "power_uw = $pc2c"

* enable toggling at 4 GHz
alterparam tog = 1
reset
tran 0.5p 11.6n 0 0.5p
meas tran offhi max v(out) from=0.3n to=0.95n
meas tran offlo min v(outb) from=0.3n to=0.95n
set offhi = "$&offhi"
set offlo = "$&offlo"
linearize v(out)
let o = v(out)
let n = length(o)
let i = 2000
let trise = -1
let wmin = 1
let npulse = 0
while i < n
  if o[i] > $vh
    if o[i-1] le $vh
      let trise = time[i]
    end
  else
    if o[i-1] > $vh
      if trise > 0
        let wd = time[i] - trise
        let npulse = npulse + 1
        if wd < wmin
          let wmin = wd
        end
      end
    end
  end
  let i = i + 1
end
let runt = wmin*1e12
echo "runt_min_ps = $&runt"
echo "en_pulses = $&npulse"
echo "off_out_max_v = $offhi"
echo "off_outb_min_v = $offlo"
echo bench_end
.endc
.end
