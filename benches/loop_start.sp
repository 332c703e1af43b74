* operating point of bias, detector, pump, filter, ring and ÷2 with hold on, for the loop's initial conditions
.include header.spice
.include cells.spice
.include spice/vco.sp
.include start.param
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
vctrl vctrl 0 {vpre}
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}

xbias vdd 0 vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias
xpfd ref fb hold up upb dn dnb perr vdd 0 pfd
xcp up upb dn dnb vctrl iref t0 t1 t2 t3 t4 vdd 0 cp
xlpf vctrl vmid preset presetb vdd 0 lpf
* the detector's outputs as hold sets them: without these the operating point failed at ss -40 c
.nodeset v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}
* the detector's series nodes that only leakage reaches with hold on, held at mid-rail (the oscillator module's
* dynamic nodes): free, they stopped the operating point with the ring at ss -40 c
vdyn1 xpfd.and1 0 {vdd/2}
vdyn2 xpfd.db1 0 {vdd/2}
vdyn3 xpfd.npe 0 {vdd/2}
vdyn4 xpfd.nrst 0 {vdd/2}
vdyn5 xpfd.ua1 0 {vdd/2}
vdyn6 xpfd.xup.xa 0 {vdd/2}
vdyn7 xpfd.xup.ya 0 {vdd/2}
vdyn8 xpfd.xdn.xa 0 {vdd/2}
vdyn9 xpfd.xdn.ya 0 {vdd/2}
* the balanced ring for the loop's start, its output level the oscillation's mean: ring=1 with the oscillator
* deck's hints, ring=2 held at them (the rerun of a failed operating point)
.if (ring > 0)
xvco vctrl vbn_vco b0 b1 b2 b3 b4 outp outn vdd 0 vco
* the ÷2 and its converter in one known state, slave out high and master already tracking its low (the ring
* is kicked with outp high): at the balanced clock the op finds the latches' metastable point, so their outputs
* are held at the levels of that state (360 mV swing) and every other node follows
xdiv2 outp outn d2p d2n vbn_div vdd 0 div2
xc2cdiv d2p d2n vdd ck ckb vbn_c2c vdd 0 c2c
vd2p d2p 0 {vdd}
vd2n d2n 0 {vdd-0.36}
vmq xdiv2.mq 0 {vdd-0.36}
vmqb xdiv2.mqb 0 {vdd}
* the converter's enable flop at the mid-rail clock of the op: its series nodes, held as the detector's are
vdyn10 xc2cdiv.m1 0 {vdd/2}
vdyn11 xc2cdiv.s2 0 {vdd/2}
.endif
.if (ring == 1)
.nodeset v(outp)={vdd-0.14} v(outn)={vdd-0.14} v(xvco.p1)={vdd-0.14} v(xvco.n1)={vdd-0.14} v(xvco.p2)={vdd-0.14}
+ v(xvco.n2)={vdd-0.14} v(xvco.p3)={vdd-0.14} v(xvco.n3)={vdd-0.14} v(xvco.x1.tail)={vdd-0.29}
+ v(xvco.x2.tail)={vdd-0.29} v(xvco.x3.tail)={vdd-0.29} v(xvco.x4.tail)={vdd-0.29}
.endif
.if (ring == 2)
.ic v(outp)={vdd-0.14} v(outn)={vdd-0.14} v(xvco.p1)={vdd-0.14} v(xvco.n1)={vdd-0.14} v(xvco.p2)={vdd-0.14}
+ v(xvco.n2)={vdd-0.14} v(xvco.p3)={vdd-0.14} v(xvco.n3)={vdd-0.14} v(xvco.x1.tail)={vdd-0.29}
+ v(xvco.x2.tail)={vdd-0.29} v(xvco.x3.tail)={vdd-0.29} v(xvco.x4.tail)={vdd-0.29}
.endif

.control
op
print all > start_op.txt
echo bench_end
.endc
.end
