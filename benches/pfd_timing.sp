* pfd reset pulse and error sample time, with the pump as load
.include header.spice
.include cells.spice
.options method=trap

vdd vdd 0 {vdd}

* ref and fb together through their source resistance, hold released in ref's low phase
vref refsrc 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
rref refsrc ref 1k
vfb fbsrc 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
rfb fbsrc fb 1k
vhold holdsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
rhold holdsrc hold 1k

xpfd ref fb hold up upb dn dnb perr vdd 0 pfd
cperr perr 0 {1f*cscale}

* pump at mid-scale trim, vctrl held at mid-rail
vt1 t1 0 {vdd}
vt0 t0 0 0
iref iref 0 {10u/rscale}
vctrl vctrl 0 {vdd/2}
xcp up upb dn dnb vctrl iref t1 t1 t1 t1 t0 vdd 0 cp

.tran 0.5p 2.6n 0 0.5p

.control
run
let half = 0.5*v(vdd)[0]
meas tran t_ref when v(ref)=half rise=1
* the pump's switches to vctrl: up's is on while upb is low, dn's while dn is high
meas tran t_upr when v(upb)=half fall=1
meas tran t_dnr when v(dn)=half rise=1
meas tran t_upf when v(upb)=half rise=1
meas tran t_dnf when v(dn)=half fall=1
meas tran t_sample when v(xpfd.rc4)=half rise=1
* both on from the later rise to the earlier fall
let rise = t_upr
if t_dnr > t_upr
  let rise = t_dnr
end
let fall = t_upf
if t_dnf < t_upf
  let fall = t_dnf
end
let pulse = fall - rise
let sample = t_sample - t_ref
echo "pfd_reset_s = $&pulse"
echo "perr_delay_s = $&sample"
echo bench_end
.endc
.end
