* VCTRL's device capacitance: bias, detector with hold on, pump, filter with its preset gates off and the
* balanced ring with its band set, at their operating point, an ac source on VCTRL; one .ac a control voltage.
* the ring is at its bias point, not running: .ac linearises about an operating point, and the running ring's
* average capacitance is what the loop bench's waveform checks against.
.include header.spice
.include cells.spice
.include spice/vco.sp
.include vctrl_cap.param
.param vc=0.35
.options method=trap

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
* the detector's outputs as hold sets them, and the balanced ring at the oscillator deck's hints
.nodeset v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}
.nodeset v(outp)={vdd-0.14} v(outn)={vdd-0.14} v(xvco.p1)={vdd-0.14} v(xvco.n1)={vdd-0.14} v(xvco.p2)={vdd-0.14}
+ v(xvco.n2)={vdd-0.14} v(xvco.p3)={vdd-0.14} v(xvco.n3)={vdd-0.14} v(xvco.x1.tail)={vdd-0.42}
+ v(xvco.x2.tail)={vdd-0.42} v(xvco.x3.tail)={vdd-0.42} v(xvco.x4.tail)={vdd-0.42}

.control
set appendwrite
* 10 MHz: the loop's crossover, where the varactors' ac-coupled gates sit on their 100 kOhm bias;
* 1 GHz for comparison, where they sit on the series capacitors
foreach v 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65
  alterparam vc = $v
  reset
  ac lin 1 10e6 10e6
  wrdata vctrl_cap_10meg.txt i(vctrl)
  ac lin 1 1e9 1e9
  wrdata vctrl_cap_1g.txt i(vctrl)
end
echo bench_end
.endc
.end
