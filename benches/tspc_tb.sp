* tspc divider: ratio, count from release (r2), fmax, power, hold
.include header.spice
.include spice/tspc_div.sp
.options method=trap
.param tck=571.43e-12 tr=20e-12 sel0=1 sel1=0
vdd vdd 0 {vdd}
* divider on its own supply, for power
vddd vddd 0 {vdd}
vm0 m0 0 {sel0*vdd}
vm1 m1 0 {sel1*vdd}
* ck: 20 ps source behind 1 kohm, two inverters (c2c output stand-in)
vck cks 0 pulse(0 {vdd} 0 {tr} {tr} {tck/2-tr} {tck})
Rck cks ck1 {1e3*rscale}
Nc1p ck2 ck1 vdd vdd pmos_lvt l=20n nfin=2
Nc1n ck2 ck1 0 0 nmos_lvt l=20n nfin=2
Nc2p ck ck2 vdd vdd pmos_lvt l=20n nfin=4
Nc2n ck ck2 0 0 nmos_lvt l=20n nfin=4
* rstb from the logic: released in a ck low phase, 8.7 periods in
vrs rss 0 pwl(0 0 {8.7*tck} 0 {8.7*tck+20e-12} {vdd})
Rrs rss rs1 {1e3*rscale}
Nr1p rs2 rs1 vdd vdd pmos_lvt l=20n nfin=1
Nr1n rs2 rs1 0 0 nmos_lvt l=20n nfin=1
Nr2p rstb rs2 vdd vdd pmos_lvt l=20n nfin=1
Nr2n rstb rs2 0 0 nmos_lvt l=20n nfin=1
Xd ck m0 m1 rstb fb vddd 0 tspc_div
* load: pfd input ~1 fF and one logic gate
Cl fb 0 {1e-15*cscale}
Nl1 fbl fb vdd vdd pmos_lvt l=20n nfin=1
Nl2 fbl fb 0 0 nmos_lvt l=20n nfin=1
.control
* cases 1-3: 1.75 ghz, 4-6: 3.7 ghz, 7: 1 ghz hold; window nper*m ck periods from release
foreach c 1 2 3 4 5 6 7
  set fck = 1.75e9
  set suf = ""
  set nper = 32
  set m = 6
  if $c eq 2
    set m = 7
  end
  if $c eq 3
    set m = 8
  end
  if $c eq 4
    set fck = 3.7e9
    set suf = _top
  end
  if $c eq 5
    set fck = 3.7e9
    set suf = _top
    set m = 7
  end
  if $c eq 6
    set fck = 3.7e9
    set suf = _top
    set m = 8
  end
  if $c eq 7
    set fck = 1e9
    set suf = _hold
    set nper = 16
    set m = 8
  end
  let s0 = 0
  let s1 = 0
  if $m eq 7
    let s0 = 1
  end
  if $m eq 8
    let s1 = 1
  end
  let tck = 1/$fck
  let tstop = (8.7 + $nper*$m + 3)*tck
  alterparam tck=$&tck
  alterparam tr=20e-12
  alterparam sel0=$&s0
  alterparam sel1=$&s1
  reset
  save v(ck) v(fb) v(rstb) v(vdd) v(xd.o0) vddd#branch
  tran 2p $&tstop 0 2p uic
  * crossings by interpolation between points; no .meas that can fail
  let tck = 1/$fck
  let vth = v(vdd)[0]/2
  let n = length(time)
  let tc = time[1,n-1]
  let tp = time[0,n-2]
  let vc = v(rstb)[1,n-1]
  let vp = v(rstb)[0,n-2]
  let ed = (vc ge vth)*(vp lt vth)
  let tx = tp + (vth-vp)/(vc-vp+1e-9)*(tc-tp)
  let trel = vecmin(tx*ed + (1-ed))
  let vc = v(ck)[1,n-1]
  let vp = v(ck)[0,n-2]
  let tx = tp + (vth-vp)/(vc-vp+1e-9)*(tc-tp)
  let ed = (vc ge vth)*(vp lt vth)*(tx gt trel)
  let tck1 = vecmin(tx*ed + (1-ed))
  let vc = v(fb)[1,n-1]
  let vp = v(fb)[0,n-2]
  let tx = tp + (vth-vp)/(vc-vp+1e-9)*(tc-tp)
  let tw = trel + $nper*$m*tck
  let ed = (vc ge vth)*(vp lt vth)*(tx gt trel)*(tx lt tw)
  let cnt = nint(mean(ed)*length(ed))
  let tf1 = vecmin(tx*ed + (1-ed))
  let tfl = vecmax(tx*ed)
  let ratio = (tfl - tf1)/((cnt - 1 + 1e-9)*tck)
  let k = floor((tf1 - tck1)/tck) + 1
  let tcq = (tf1 - tck1 - (k - 1)*tck)*1e12
  echo "ratio_m$m$suf = $&ratio"
  echo "count_m$m$suf = $&cnt"
  echo "first_edge_ck_m$m$suf = $&k"
  echo "ck_to_fb_ps_m$m$suf = $&tcq"
  if $c eq 2
    meas tran iavg avg i(vddd) from=$&tf1 to=$&tfl
    let pw = -iavg*2*vth*1e6
    echo "power_uw = $&pw"
  end
  if $c eq 7
    * q0 high for 4 periods after fb rises, then low for 4
    let t1 = tf1 + 0.3*tck
    let t2 = tf1 + 3.9*tck
    let t3 = tf1 + 4.3*tck
    let t4 = tf1 + 7.9*tck
    meas tran o0min min v(xd.o0) from=$&t1 to=$&t2
    meas tran o0max max v(xd.o0) from=$&t3 to=$&t4
    meas tran fbmin min v(fb) from=$&t1 to=$&t2
    let dh = (2*vth - o0min)*1e3
    let dl = o0max*1e3
    let df = (2*vth - fbmin)*1e3
    echo "hold_droop_high_mv = $&dh"
    echo "hold_droop_low_mv = $&dl"
    echo "hold_fb_dip_mv = $&df"
  end
  destroy all
end
* fmax: 4-step bisection in log f, 3.7-12 ghz (12 = bench cap); pass = 9 fb rises at ratio m within 0.2%
foreach m 6 7 8
  let s0 = 0
  let s1 = 0
  if $m eq 7
    let s0 = 1
  end
  if $m eq 8
    let s1 = 1
  end
  set flo = 3.7e9
  set fhi = 12e9
  repeat 4
    let f = sqrt($flo*$fhi)
    set fv = $&f
    let tck = 1/f
    let trr = tck/8
    let tmax = tck/100
    if tmax gt 2e-12
      let tmax = 2e-12
    end
    let tstop = (8.7 + 10*$m + 2)*tck
    alterparam tck=$&tck
    alterparam tr=$&trr
    alterparam sel0=$&s0
    alterparam sel1=$&s1
    reset
    save v(fb) v(rstb) v(vdd)
    tran $&tmax $&tstop 0 $&tmax uic
    let tck = 1/$fv
    let vth = v(vdd)[0]/2
    let n = length(time)
    let tc = time[1,n-1]
    let tp = time[0,n-2]
    let vc = v(rstb)[1,n-1]
    let vp = v(rstb)[0,n-2]
    let ed = (vc ge vth)*(vp lt vth)
    let tx = tp + (vth-vp)/(vc-vp+1e-9)*(tc-tp)
    let trel = vecmin(tx*ed + (1-ed))
    let vc = v(fb)[1,n-1]
    let vp = v(fb)[0,n-2]
    let tx = tp + (vth-vp)/(vc-vp+1e-9)*(tc-tp)
    let ed = (vc ge vth)*(vp lt vth)*(tx gt trel)
    let cnt = nint(mean(ed)*length(ed))
    let tf1 = vecmin(tx*ed + (1-ed))
    let tfl = vecmax(tx*ed)
    let ratio = (tfl - tf1)/((cnt - 1 + 1e-9)*tck)
    let ok = (cnt ge 9)*(abs(ratio - $m) lt 0.002*$m)
    if ok gt 0.5
      set flo = $fv
    else
      set fhi = $fv
    end
    destroy all
  end
  let fg = $flo/1e9
  echo "fmax_ghz_m$m = $&fg"
end
echo bench_end
.endc
.end
