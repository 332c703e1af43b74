* divider delay: oscillator edge that completes the count to fb, ring at mid-rail
.include header.spice
.include cells.spice
.include spice/vco.sp
.include div_delay.param
.include bias.ic
.options method=trap

vdd vdd 0 {vdd}
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}
vm0 m0 0 {vdd*mode0}
vm1 m1 0 {vdd*mode1}
vc vctrl 0 {vdd/2}
vrstb rstbsrc 0 pwl(0 0 1n 0 1.02n {vdd})
rrstb rstbsrc rstb 1k

* the loop's dividers and loads
xbias vdd 0 vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias
riref iref vdd 30k
xvco vctrl vbn_vco b0 b1 b2 b3 b4 outp outn vdd 0 vco
xdiv2 outp outn d2p d2n vbn_div vdd 0 div2
xc2cdiv d2p d2n vdd ck ckb vbn_c2c vdd 0 c2c
xtspc ck m0 m1 rstb fb vdd 0 tspc_div
xc2cout outp outn vdd clkout clkoutb vbn_c2c vdd 0 c2c
cload clkout 0 {10f*cscale}
* the top level's loads on the converters' complementary outputs
cd_ckb ckb 0 {1f*cscale}
cd_clkoutb clkoutb 0 {1f*cscale}
vhold hold 0 {vdd}
vref ref 0 0
xpfd ref fb hold up upb dn dnb perr vdd 0 pfd

.ic v(vdd)={vdd} v(outp)={vdd} v(outn)={vdd-0.25} v(d2p)={vdd} v(d2n)={vdd-0.3}
.tran 1p {tstop} 0 1p uic

.control
run
let half = 0.5*v(vdd)[0]
let osc = v(outp) - v(outn)
* first fb edge after the release, and the last oscillator rise before it
meas tran t_fb when v(fb)=half rise=1 td=1.1n
meas tran t_a when osc=0 rise=8
meas tran t_b when osc=0 rise=12
let period = (t_b - t_a)/4
let before = t_fb - period
meas tran t_osc when osc=0 rise=1 td=$&before
let delay = t_fb - t_osc
echo "div_delay_s = $&delay"
echo "osc_period_s = $&period"
echo bench_end
.endc
.end
