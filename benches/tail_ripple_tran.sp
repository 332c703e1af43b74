* the running ring's answer to 10 mV at 20 MHz on vdd, open loop: ring, bias block, divider and converter on the
* rippled supply, band 4, vctrl riding vdd at vdd/2 below it. the ripple is two half-amplitude sources, the second
* started half a period later, so that the phase swings about its old mean. the deck writes the ring's
* differential output and the sum of the last stage's outputs (its load current) from 55 ns; the frequency's
* answer in phase and in quadrature with vdd is fitted from the zero crossings (sine, cosine, offset, slope).
.include header.spice
.include spice/bias.sp
.include spice/vco_cell.sp
.include spice/div2.sp
.include spice/c2c.sp
.include spice/vco.sp
.options method=trap
.param vripple=10m fripple=20meg tripple=10n

vdd vdd vr2 {vdd}
vrip1 vr2 vr1 sin(0 {vripple/2} {fripple} {tripple} 0 0)
vrip2 vr1 0 sin(0 {vripple/2} {fripple} {tripple+0.5/fripple} 0 180)
vvc vdd vctrl dc {vdd/2}
vlo blo 0 0

* band 4: b2 high, on the rippled supply as the band logic
xvco vctrl vbn blo blo vdd blo blo outp outn vdd 0 vco
Xbias vdd 0 vbn vbn_div vbn_c2c iref vmid vdd 0 bias
Riref vdd iref {30k*rscale}
xdiv2 outp outn d2p d2n vbn_div vdd 0 div2
xc2c outp outn vdd co cob vbn_c2c vdd 0 c2c
Cco co 0 {10f*cscale}
Ccob cob 0 {10f*cscale}
ikick outn outp pulse(0 1m 10p 10p 10p 30p 1)
.ic v(d2p)={vdd} v(d2n)={vdd-0.36}
.nodeset v(outp)={vdd-0.14} v(outn)={vdd-0.14} v(xvco.p1)={vdd-0.14} v(xvco.n1)={vdd-0.14} v(xvco.p2)={vdd-0.14}
+ v(xvco.n2)={vdd-0.14} v(xvco.p3)={vdd-0.14} v(xvco.n3)={vdd-0.14} v(xvco.x1.tail)={vdd-0.29}
+ v(xvco.x2.tail)={vdd-0.29} v(xvco.x3.tail)={vdd-0.29} v(xvco.x4.tail)={vdd-0.29}

.control
tran 2p 160n 55n 2p
let vd = v(outp) - v(outn)
let vs = v(outp) + v(outn)
wrdata tail_ripple_tran.txt vd v(vdd) vs
meas tran t1 when vd=0 rise=1 td=55n
meas tran t2 when vd=0 rise=301 td=55n
let f_mean_ghz = 300 / (t2 - t1) / 1e9
echo "f_mean_ghz = $&f_mean_ghz"
echo bench_end
.endc
.end
