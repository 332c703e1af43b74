* VCTRL's device capacitance: bias, detector with hold on, pump, filter with its preset gates off and the
* balanced ring with its band set, at their operating point, an ac source on VCTRL; one control voltage a run.
* the ring is at its bias point, not running: .ac linearises about an operating point, and the running ring's
* average capacitance is what the loop bench's waveform checks against.
.include header.spice
.include cells.spice
.include spice/vco.sp
.include vctrl_cap.param
* 1 TOhm from every node, as the oscillator decks have it: high in the window the varactors' internal nodes
* (source, drain and body on vctrl, channel off) have no conductance, a singular matrix at tt 25 c, 0.55 v
.options method=trap rshunt=1e12

vdd vdd 0 {vdd}
vref ref 0 0
vfb fb 0 0
vhold hold 0 {vdd}
vpreset preset 0 0
vpresetb presetb 0 {vdd}
vt0 t0 0 {vdd*trim0}
vt1 t1 0 {vdd*trim1}
vt2 t2 0 {vdd*trim2}
vt3 t3 0 {vdd*trim3}
vt4 t4 0 {vdd*trim4}
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}
vctrl vctrl 0 dc {vc} ac 1

xbias vdd 0 vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias
xpfd ref fb hold up upb dn dnb perr vdd 0 pfd
xcp up upb dn dnb vctrl iref t0 t1 t2 t3 t4 vdd 0 cp
xlpf vctrl vmid preset presetb vdd 0 lpf
xvco vctrl vbn_vco b0 b1 b2 b3 b4 outp outn vdd 0 vco
* the detector's series nodes that only leakage reaches with hold on, held at mid-rail (the oscillator module's
* dynamic nodes): free, they stopped the operating point at ss -40 c
vdyn1 xpfd.and1 0 {vdd/2}
vdyn2 xpfd.db1 0 {vdd/2}
vdyn3 xpfd.npe 0 {vdd/2}
vdyn4 xpfd.nrst 0 {vdd/2}
vdyn5 xpfd.ua1 0 {vdd/2}
vdyn6 xpfd.xup.xa 0 {vdd/2}
vdyn7 xpfd.xup.ya 0 {vdd/2}
vdyn8 xpfd.xdn.xa 0 {vdd/2}
vdyn9 xpfd.xdn.ya 0 {vdd/2}
* every other node hinted by a solved operating point (vctrl_cap.start): the loop start's and the oscillator
* module's at the first control voltage, the one before it at each later one, 50 mV apart
.include vctrl_cap.start

.control
op
print all > vctrl_cap_op.txt
* 10 MHz: the loop's crossover, where the varactors' ac-coupled gates sit on their 100 kOhm bias;
* 1 GHz for comparison, where they sit on the series capacitors
ac lin 1 10e6 10e6
wrdata vctrl_cap_10meg.txt i(vctrl)
ac lin 1 1e9 1e9
wrdata vctrl_cap_1g.txt i(vctrl)
echo bench_end
.endc
.end
