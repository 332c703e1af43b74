loop filter preset from power-up, pump held at full trim (the preset gates' leakage: benches/preset_leak.sp)
.include header.spice
.include spice/bias.sp
.include spice/lpf.sp
.include spice/pfd.sp
.include spice/cp.sp
.options method=trap

* supply ramp; bias enabled with the supply
vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
Ren vdd en 1k
Cen en 0 1f
* the logic's bias state: the bias block's filter bypassed for 128 ns
vfast fastsrc 0 dc 0 pwl(0 {vdd} 128n {vdd} 128.02n 0)
Rfast fastsrc fast 1k
Cfast fast 0 1f
Xb en fast vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias

* sequencer stand-ins: 20 ps edges behind 1 kohm into inverters
vpre pres 0 dc {vdd} pwl(0 0 12n 0 12.02n {vdd})
Rpre pres prer 1k
Npr1 presetb prer vdd vdd pmos_lvt l=20n nfin=2
Nnr1 presetb prer 0 0 nmos_lvt l=20n nfin=2
Npr2 preset presetb vdd vdd pmos_lvt l=20n nfin=2
Nnr2 preset presetb 0 0 nmos_lvt l=20n nfin=2
vhld hlds 0 dc {vdd} pwl(0 0 10n {vdd})
Rhld hlds hldr 1k
Nph1 holdb hldr vdd vdd pmos_lvt l=20n nfin=1
Nnh1 holdb hldr 0 0 nmos_lvt l=20n nfin=1
Nph2 hold holdb vdd vdd pmos_lvt l=20n nfin=1
Nnh2 hold holdb 0 0 nmos_lvt l=20n nfin=1

* reference and an off-frequency feedback, both ignored while hold is high
vref refs 0 pulse(0 {vdd} 14n 20p 20p 1.98n 4n)
vfb fbs 0 pulse(0 {vdd} 15n 20p 20p 1.77n 3.57n)
Rref refs refr 1k
Rfb fbs fbr 1k
Npf1 ref refr vdd vdd pmos_lvt l=20n nfin=2
Nnf1 ref refr 0 0 nmos_lvt l=20n nfin=2
Npf2 fb fbr vdd vdd pmos_lvt l=20n nfin=2
Nnf2 fb fbr 0 0 nmos_lvt l=20n nfin=2

* pfd holding, pump at trim 31, filter
Xp ref fb hold up upb dn dnb perr vdd 0 pfd
Cperr perr 0 0.5f
Xc up upb dn dnb vctrl iref vdd vdd vdd vdd vdd vdd 0 cp
Xl vctrl vmid preset presetb vdd 0 lpf
Cvar vctrl vdd 0.3p $ varactor stand-in


.tran 5p 300n
.control
run
let t = time
let ev = abs(v(vctrl) - v(vmid))
let ec = abs(v(xl.c1n) - v(vmid))
meas tran vctrl_e130 find ev at=130n
meas tran c1_e130 find ec at=130n
meas tran vctrl_eh max ev from=130n to=300n
meas tran vmid_130 find v(vmid) at=130n
let w = (t gt 12n) * (t lt 300n)
let vctrl_err_130ns_mv = vctrl_e130 * 1e3
let c1node_err_130ns_mv = c1_e130 * 1e3
let preset_settle_ns = (vecmax((ev gt 0.005) * w * t) - 12n) * 1e9
let c1node_settle_ns = (vecmax((ec gt 0.005) * w * t) - 12n) * 1e9
let vctrl_err_fulltrim_mv = vctrl_eh * 1e3
let vctrl_start_v = v(vctrl)[0]
meas tran vctrl_12 find v(vctrl) at=12n
meas tran c1_12 find v(xl.c1n) at=12n
echo "vctrl_at_preset_v = $&vctrl_12"
echo "c1node_at_preset_v = $&c1_12"
echo "vmid_130ns = $&vmid_130"
echo "vctrl_err_130ns_mv = $&vctrl_err_130ns_mv"
echo "c1node_err_130ns_mv = $&c1node_err_130ns_mv"
echo "preset_settle_ns = $&preset_settle_ns"
echo "c1node_settle_ns = $&c1node_settle_ns"
echo "vctrl_err_fulltrim_mv = $&vctrl_err_fulltrim_mv"

echo bench_end
.endc
.end
