loop filter preset gates' leakage: two filter copies with preset off, vctrl held 0.2 V either side of vdd/2
* both sides of the gates on a bench divider. in the preset bench, with bias, detector and pump beside them, the
* operating point failed at ss or tt -40 c by every method (the transient op then returned vdd at 0)
.include header.spice
.include spice/lpf.sp
vdd vdd 0 {vdd}
Rlk1 vdd vhalf 1meg
Rlk2 vhalf 0 1meg
Elk vlk 0 vhalf 0 1
Vlk1 vlkp vlk 0.2
Vlk2 vlk vlkm 0.2
Xl1 vlkp vlk 0 vdd vdd 0 lpf
Xl2 vlkm vlk 0 vdd vdd 0 lpf
.control
op
let lp = abs(i(vlk1)) * 1e9
let lm = abs(i(vlk2)) * 1e9
let leak_na = vecmax(lp)
if lm > lp
  let leak_na = lm
end
echo "leak_hi_na = $&lp"
echo "leak_lo_na = $&lm"
echo "leak_na = $&leak_na"
echo bench_end
.endc
.end
