* pfd: reset pulse, skew, dead zone, perr, hold, power
.include header.spice
.include spice/pfd.sp
.options method=trap
.param ph=0 hold_on=0 tref=4n tedge=20p t0=2n

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock sources: 20 ps edges behind 1 kOhm into a small inverter
vref refs 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tref/2-tedge} {tref})
vfb fbs 0 pulse({vdd} 0 {t0+ph} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refs refr 1k
Rfb fbs fbr 1k
Np_dref ref refr vdrv vdrv pmos_lvt l=20n nfin=2
Nn_dref ref refr 0 0 nmos_lvt l=20n nfin=2
Np_dfb fb fbr vdrv vdrv pmos_lvt l=20n nfin=2
Nn_dfb fb fbr 0 0 nmos_lvt l=20n nfin=2

* hold: released in ref's low phase before the first compared edge, or held throughout
vhold holds 0 pwl(0 {vdd} {t0-1.5n} {vdd} {t0-1.48n} {hold_on*vdd})
Rhold holds holdr 1k
Np_dh holdn holdr vdrv vdrv pmos_lvt l=20n nfin=1
Nn_dh holdn holdr 0 0 nmos_lvt l=20n nfin=1
Np_dh2 hold holdn vdrv vdrv pmos_lvt l=20n nfin=1
Nn_dh2 hold holdn 0 0 nmos_lvt l=20n nfin=1

Xpfd ref fb hold up upb dn dnb perr vdd 0 pfd

* pump switch gates and the logic input
Cup up 0 0.5f
Cupb upb 0 0.5f
Cdn dn 0 0.5f
Cdnb dnb 0 0.5f
Cperr perr 0 0.5f

.tran 0.5p 11n 0 1p

.control
* zero phase error: reset pulse, skew, steering overlaps, power
alterparam ph=0
reset
run
let hv = 0.5*v(vdd)
meas tran z_upr when v(up)=hv rise=3
meas tran z_upf when v(up)=hv fall=3
meas tran z_dnr when v(dn)=hv rise=3
meas tran z_dnf when v(dn)=hv fall=3
meas tran z_refr when v(ref)=hv rise=3
meas tran z_fbr when v(fb)=hv rise=3
meas tran z_upbf when v(upb)=hv fall=3
meas tran z_dnbf when v(dnb)=hv fall=3
meas tran z_upbr when v(upb)=hv rise=3
meas tran z_dnbr when v(dnb)=hv rise=3
meas tran z_i avg i(vdd) from=6n to=10n
* up's switch to vctrl is on while upb is low, dn's while dn is high; up and dnb steer to the dump
let ovl = (min(z_upbr, z_dnf) - max(z_upbf, z_dnr))*1e12
let skew = ((z_upbf - z_refr) - (z_dnr - z_fbr))*1e12
let up_ovl_set = (z_upr - z_upbf)*1e12
let up_ovl_reset = (z_upbr - z_upf)*1e12
let dn_ovl_set = (z_dnbf - z_dnr)*1e12
let dn_ovl_reset = (z_dnf - z_dnbr)*1e12
let window = ((z_upbr - z_upr) - (z_dnf - z_dnbf))*1e12
let zwidth = (z_upbr - z_upbf) - (z_dnf - z_dnr)
set zw = "$&zwidth"
let pw = -z_i*v(vdd)[0]*1e6
let tupd = (z_upbf - z_refr)*1e12
echo "reset_pulse_ps = $&ovl"
echo "up_dn_skew_ps = $&skew"
echo "up_overlap_set_ps = $&up_ovl_set"
echo "up_overlap_reset_ps = $&up_ovl_reset"
echo "dn_overlap_set_ps = $&dn_ovl_set"
echo "dn_overlap_reset_ps = $&dn_ovl_reset"
echo "window_diff_ps = $&window"
echo "up_delay_ps = $&tupd"
echo "power_uw = $&pw"
* one ps of phase error: no dead zone
alterparam ph=1p
reset
run
let hv = 0.5*v(vdd)
meas tran d_upbf when v(upb)=hv fall=3
meas tran d_upbr when v(upb)=hv rise=3
meas tran d_dnr when v(dn)=hv rise=3
meas tran d_dnf when v(dn)=hv fall=3
* width difference gained from 1 ps, since the switch pulses differ at zero error
let dz = ((d_upbr - d_upbf) - (d_dnf - d_dnr) - $zw)*1e12
echo "pulse_1ps_ps = $&dz"

* perr: read after the 6 ns and 10 ns ref edges and before the next, as a share of vdd
alterparam ph=1n
reset
run
meas tran p_lag_1ns_a find v(perr) at=6.25n
meas tran p_lag_1ns_b find v(perr) at=9.98n
meas tran p_lag_1ns_c find v(perr) at=10.25n
meas tran p_lag_1ns_d find v(perr) at=10.95n
let p_lag_1ns = (p_lag_1ns_a + p_lag_1ns_b + p_lag_1ns_c + p_lag_1ns_d)/(4*v(vdd)[0])
echo "perr_lag_1ns = $&p_lag_1ns"
alterparam ph=300p
reset
run
meas tran p_lag_300ps_a find v(perr) at=6.25n
meas tran p_lag_300ps_b find v(perr) at=9.98n
meas tran p_lag_300ps_c find v(perr) at=10.25n
meas tran p_lag_300ps_d find v(perr) at=10.95n
let p_lag_300ps = (p_lag_300ps_a + p_lag_300ps_b + p_lag_300ps_c + p_lag_300ps_d)/(4*v(vdd)[0])
echo "perr_lag_300ps = $&p_lag_300ps"
alterparam ph=20p
reset
run
meas tran p_lag_20ps_a find v(perr) at=6.25n
meas tran p_lag_20ps_b find v(perr) at=9.98n
meas tran p_lag_20ps_c find v(perr) at=10.25n
meas tran p_lag_20ps_d find v(perr) at=10.95n
let p_lag_20ps = (p_lag_20ps_a + p_lag_20ps_b + p_lag_20ps_c + p_lag_20ps_d)/(4*v(vdd)[0])
echo "perr_lag_20ps = $&p_lag_20ps"
alterparam ph=0
reset
run
meas tran p_zero_a find v(perr) at=6.25n
meas tran p_zero_b find v(perr) at=9.98n
meas tran p_zero_c find v(perr) at=10.25n
meas tran p_zero_d find v(perr) at=10.95n
let p_zero = (p_zero_a + p_zero_b + p_zero_c + p_zero_d)/(4*v(vdd)[0])
echo "perr_zero = $&p_zero"
alterparam ph=-20p
reset
run
meas tran p_lead_20ps_a find v(perr) at=6.25n
meas tran p_lead_20ps_b find v(perr) at=9.98n
meas tran p_lead_20ps_c find v(perr) at=10.25n
meas tran p_lead_20ps_d find v(perr) at=10.95n
let p_lead_20ps = (p_lead_20ps_a + p_lead_20ps_b + p_lead_20ps_c + p_lead_20ps_d)/(4*v(vdd)[0])
echo "perr_lead_20ps = $&p_lead_20ps"
alterparam ph=-300p
reset
run
meas tran p_lead_300ps_a find v(perr) at=6.25n
meas tran p_lead_300ps_b find v(perr) at=9.98n
meas tran p_lead_300ps_c find v(perr) at=10.25n
meas tran p_lead_300ps_d find v(perr) at=10.95n
let p_lead_300ps = (p_lead_300ps_a + p_lead_300ps_b + p_lead_300ps_c + p_lead_300ps_d)/(4*v(vdd)[0])
echo "perr_lead_300ps = $&p_lead_300ps"
alterparam ph=-1n
reset
run
meas tran p_lead_1ns_a find v(perr) at=6.25n
meas tran p_lead_1ns_b find v(perr) at=9.98n
meas tran p_lead_1ns_c find v(perr) at=10.25n
meas tran p_lead_1ns_d find v(perr) at=10.95n
let p_lead_1ns = (p_lead_1ns_a + p_lead_1ns_b + p_lead_1ns_c + p_lead_1ns_d)/(4*v(vdd)[0])
echo "perr_lead_1ns = $&p_lead_1ns"

* hold high throughout
alterparam ph=300p
alterparam hold_on=1
reset
run
meas tran h_up max v(up) from=3n to=11n
meas tran h_dn max v(dn) from=3n to=11n
let hup = h_up*1e3
let hdn = h_dn*1e3
echo "hold_up_max_mv = $&hup"
echo "hold_dn_max_mv = $&hdn"
echo bench_end
.endc
.end
