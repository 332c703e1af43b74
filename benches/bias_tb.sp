bias block: power-up, enable toggle, outputs, vmid source resistance
.include header.spice
.include spice/bias.sp
.options method=trap

* supply ramp, enable toggle
vdd vdd 0 dc {vdd} pwl(0 0 10n {vdd})
vcp vddcp 0 dc {vdd} pwl(0 0 10n {vdd})
ven ensrc 0 dc {vdd} pwl(0 0 10n {vdd} 300n {vdd} 300.02n 0 400n 0 400.02n {vdd})
Ren ensrc en 1k
Cen en 0 1f

* the logic's bias state, 128 ns of filter bypass after each enable
vfast fastsrc 0 dc 0 pwl(0 {vdd} 128n {vdd} 128.02n 0 400n 0 400.02n {vdd} 528n {vdd} 528.02n 0)
Rfast fastsrc fast 1k
Cfast fast 0 1f
Xb en fast vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias

* pump stand-in diode at iref
Npd pd pd vddcp vddcp pmos_lvt l=40n nfin=8 $ about vdd-0.3 at 10 uA
vim pd iref 0

* consumer copies at 0.35 V, and one at the diode's own vds
vdt dt 0 dc 0.35
Ecp dc 0 vbn_vco 0 1
vdc dc dcm 0
Nt0 dcm vbn_vco 0 0 nmos_lvt l=160n nfin=8
Nt1 dt vbn_vco 0 0 nmos_lvt l=160n nfin=8
Nt2 dt vbn_div 0 0 nmos_lvt l=40n nfin=2
Nt3 dt vbn_c2c 0 0 nmos_lvt l=40n nfin=2
* a full ring tail, its drain 0.4 V below vdd as the ring's tail node
Btd td 0 v = v(vdd) - 0.4
vtm td tdm 0
Ntail tdm vbn_vco 0 0 nmos_lvt l=160n nfin=200
Cl1 vbn_vco 0 130f $ the other three ring tails (40.3 fF of gate each, l=160n nfin=200, .ac at tt 25 c) and wire
Cl2 vbn_div 0 20f
Cl3 vbn_c2c 0 20f

* load step and ac probe on vmid
iac 0 vmid dc 0 ac 1

.tran 5p 600n
.control
run
let t = time
meas tran fvco avg v(vbn_vco) from=200n to=290n
meas tran fdiv avg v(vbn_div) from=200n to=290n
meas tran fc2c avg v(vbn_c2c) from=200n to=290n
meas tran fmid avg v(vmid) from=200n to=290n
meas tran firef avg i(vim) from=200n to=290n
meas tran fpd avg v(pd) from=200n to=290n
meas tran fvdd avg v(vdd) from=200n to=290n
meas tran fidd avg i(vdd) from=200n to=290n
meas tran fit avg i(vdt) from=200n to=290n
meas tran fdi avg i(vdc) from=200n to=290n
let fidd = -fidd
let fit = -fit

* last time outside 1 percent, on every output
let b1 = (abs(v(vbn_vco) - fvco) gt 0.01 * fvco) + (abs(v(vbn_div) - fdiv) gt 0.01 * fdiv)
let b1 = b1 + (abs(v(vbn_c2c) - fc2c) gt 0.01 * fc2c) + (abs(v(vmid) - fmid) gt 0.01 * fmid)
let b1 = b1 + (abs(i(vim) - firef) gt 0.01 * firef)
let bad = (b1 gt 0)
let wup = (t lt 290n)
let wen = (t gt 400n) * (t lt 590n)
let up_ns = (vecmax(bad * wup * t) - 10n) * 1e9
let en_up_ns = (vecmax(bad * wen * t) - 400n) * 1e9
let vbn_vco_v = fvco
let vbn_div_v = fdiv
let vbn_c2c_v = fc2c
let vmid_v = fmid
let vmid_err_mv = (fmid - fvdd / 2) * 1e3
let iref_ua = firef * 1e6
let iref_pin_v = fpd
let ivbn_035_ua = fit / 3 * 1e6
let ivbn_ua = fdi * 1e6
let power_uw = fidd * fvdd * 1e6
let vbn_off = vecmax(v(vbn_vco) * (t gt 350n) * (t lt 400n))
let vlo = fvdd - 0.01
let vhi = fvdd + 0.01
set vlo = "$&vlo"
set vhi = "$&vhi"
echo "up_ns = $&up_ns"
echo "en_up_ns = $&en_up_ns"
echo "vbn_vco = $&vbn_vco_v"
echo "vbn_div = $&vbn_div_v"
echo "vbn_c2c = $&vbn_c2c_v"
echo "vmid = $&vmid_v"
echo "vmid_err_mv = $&vmid_err_mv"
echo "iref_ua = $&iref_ua"
echo "iref_pin_v = $&iref_pin_v"
echo "ivbn_ua = $&ivbn_ua"
echo "ivbn_035_ua = $&ivbn_035_ua"
echo "power_uw = $&power_uw"
echo "vbn_off_v = $&vbn_off"

ac dec 10 100k 100meg
meas ac vmid_rout_ohm find vm(vmid) at=1meg
meas ac vmid_rout_10m_ohm find vm(vmid) at=10meg
echo "vmid_rout_ohm = $&vmid_rout_ohm"
echo "vmid_rout_10m_ohm = $&vmid_rout_10m_ohm"

* supply sensitivity: vdd +-10 mV, the tail's drain following it
dc vdd $vlo $vhi 0.01
let it = i(vtm)
let itail_ua = it[1] * 1e6
let itail_pct_10mv = (it[2] - it[0]) / 2 / it[1] * 100
let ir = -i(vim)
let iref_pct_10mv = (ir[2] - ir[0]) / 2 / ir[1] * 100
let idv = -i(vdc)
let ivbn_pct_10mv = (idv[2] - idv[0]) / 2 / idv[1] * 100
echo "itail_ua = $&itail_ua"
echo "itail_pct_10mv = $&itail_pct_10mv"
echo "iref_pct_10mv = $&iref_pct_10mv"
echo "ivbn_pct_10mv = $&ivbn_pct_10mv"
echo bench_end
.endc
.end
