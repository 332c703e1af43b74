* the replica loop's step answer: bias block with the ring's four tails as stand-ins (l=160n nfin=200, drains
* 0.29 V below vdd as the running ring's tail nodes), vdd stepped by 10 mV in 20 ps at 300 ns and back at 600 ns.
* figures: the settled step in %, the first spike in % (the answer the loop has not yet corrected), the swing past
* the settled value after it in % of the spike (ringing), and the time to settle within 0.01% of the current.
.include header.spice
.include spice/bias.sp
.options method=trap

* vdd starts at its level: the run begins at the operating point, the reference filter's node solved
vdd vdd 0 dc {vdd} pwl(0 {vdd} 300n {vdd} 300.02n {vdd+0.01} 600n {vdd+0.01} 600.02n {vdd})
vcp vddcp 0 dc {vdd}
Xb vdd 0 vbn vbn_div vbn_c2c iref vmid vdd 0 bias
Npd pd pd vddcp vddcp pmos_lvt l=40n nfin=8 $ pump stand-in diode at iref
vim pd iref 0
Btd td 0 v = v(vdd) - 0.29
vtm td tdm 0
Ntail tdm vbn 0 0 nmos_lvt l=160n nfin=200
Btd2 td2 0 v = v(vdd) - 0.29
Nt2 td2 vbn 0 0 nmos_lvt l=160n nfin=200
Nt3 td2 vbn 0 0 nmos_lvt l=160n nfin=200
Nt4 td2 vbn 0 0 nmos_lvt l=160n nfin=200
Cl2 vbn_div 0 20f
Cl3 vbn_c2c 0 20f

.tran 5p 900n 0 5p
.control
run
let it = i(vtm)
meas tran i0 avg it from=250n to=299n
meas tran i1 avg it from=550n to=599n
meas tran i2 avg it from=850n to=899n
meas tran imax max it from=300n to=550n
let atmax = (it ge i1 + 0.999 * (imax - i1)) * (time gt 300n) * (time lt 550n)
let tmax = vecmax(atmax * time)
let tmax_ns = (tmax - 300n) * 1e9
let step_pct = (i1 - i0) / i0 * 100
let back_pct = (i2 - i1) / i0 * 100
let spike_pct = (imax - i1) / i0 * 100
meas tran imin min it from=$&tmax to=599n
let ring_pct_of_spike = (i1 - imin) / (imax - i1) * 100
let out = (abs(it - i1) gt 1e-4 * i0) * (time gt 300n) * (time lt 599n)
let settle_ns = (vecmax(out * time) - 300n) * 1e9
echo "step_pct = $&step_pct"
echo "back_pct = $&back_pct"
echo "spike_pct = $&spike_pct"
echo "ring_pct_of_spike = $&ring_pct_of_spike"
echo "settle_ns = $&settle_ns"
echo "spike_at_ns = $&tmax_ns"
wrdata tail_step.txt it
echo bench_end
.endc
.end
