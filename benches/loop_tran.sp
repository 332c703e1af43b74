* EbeFabricClock closed loop on transistors
.include header.spice
.include cells.spice
.include spice/vco.sp
.include spice/pll.sp
.include preset.spice
.options method=trap

vdd vdd 0 {vdd}

* reference through its source resistance
vref refsrc 0 pulse(0 {vdd} {tref} 20p 20p 1.98n 4n)
rref refsrc ref 1k

* preset codes from the band search and the trim table
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}
vt0 t0 0 {vdd*trim0}
vt1 t1 0 {vdd*trim1}
vt2 t2 0 {vdd*trim2}
vt3 t3 0 {vdd*trim3}
vt4 t4 0 {vdd*trim4}
vm0 m0 0 {vdd*mode0}
vm1 m1 0 {vdd*mode1}

* the filter clamped at the preset for the first 4 ns: with uic the kit's devices start from charges
* that don't match their nodes' initial voltages, and the first step pulled VCTRL 36 mV down (ss 125 C)
vpre pre 0 {vpre}
vclamp clamp 0 pwl(0 1 4n 1 4.001n 0)
sclamp xpll.vctrl pre clamp 0 clampsw
sclampc1 xpll.xlpf.c1n pre clamp 0 clampsw
.model clampsw sw vt=0.5 vh=0.1 ron=10 roff=1e15

* hold released on a falling REF edge, as the sequencer does
vhold holdsrc 0 pwl(0 {vdd} {thold} {vdd} {thold+20p} 0)
rhold holdsrc hold 1k

* enabled, preset off, divider running, output on
xpll ref clkout fb vdd 0 hold 0 vdd vdd b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 m0 m1 perr vdd 0 pll
cload clkout 0 10f

* no operating point: the TSPC divider's dynamic nodes have no DC path. Bias, detector, pump, the
* balanced ring, the ÷2 and its converter start from their own operating point with HOLD on (start.ic),
* so the pump's replica loop is settled and the ÷2 holds one known state; the off bank switches' floating
* nodes start at their settled level and the ring from a kick on outp and outn (start.ic)
.include start.ic
.ic v(vdd)={vdd} v(xpll.vctrl)={vpre} v(xpll.xlpf.c1n)={vpre}
* the TSPC divider in its reset state, q0..q3 = 1000 (o1 = !q1, o2 = q2, o3 = !q3), selects at m = 01
.ic v(xpll.xtspc.o0)={vdd} v(xpll.xtspc.o1)={vdd} v(xpll.xtspc.o2)=0 v(xpll.xtspc.o3)={vdd} v(xpll.xtspc.q3)=0
.ic v(xpll.xtspc.f0n2)=0 v(xpll.xtspc.xf1.n2)=0 v(xpll.xtspc.xf2.n2)={vdd} v(xpll.xtspc.xf3.n2)=0
.ic v(xpll.xtspc.fbb)=0 v(fb)={vdd} v(xpll.xtspc.a)={vdd} v(xpll.xtspc.bb)=0 v(xpll.xtspc.b)={vdd}
.ic v(xpll.xtspc.rst)=0
.tran 1p {tstop} 0 {tmax} uic

.control
save v(ref) v(fb) v(clkout) v(xpll.outp) v(xpll.outn) v(xpll.vctrl) v(xpll.xlpf.c1n) vdd#branch
run
wrdata loop.txt v(ref) v(fb) v(clkout) v(xpll.outp)-v(xpll.outn) v(xpll.vctrl) v(xpll.xlpf.c1n) vdd#branch
echo bench_end
.endc
.end
