* the ring tails' answer to vdd at the ripple's rate: bias block and the balanced ring (band 4, not oscillating),
* vctrl and the band bits riding vdd, an ac source on vdd; a 1/25 probe tail on vbn_vco with its drain on
* stage 1's tail node carries the tail's current. the replica's reference drop (5 uA x 65k) is printed beside it.
* figures: % for 10 mV of vdd and degrees ahead of vdd; vbn_vco in V/V.
.include header.spice
.include spice/bias.sp
.include spice/vco_cell.sp
.include spice/vco.sp
.options method=trap

vdd vdd 0 dc {vdd} ac 1
* vctrl at vdd/2, referred to vdd as the filter holds it
vvc vdd vctrl dc {vdd/2}
vcp vddcp 0 dc {vdd}
vlo blo 0 0

xbias vdd 0 vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias
Npd pd pd vddcp vddcp pmos_lvt l=40n nfin=8 $ pump stand-in diode at iref
vim pd iref 0
Cl2 vbn_div 0 20f
Cl3 vbn_c2c 0 20f
* band 4: b2 high
xvco vctrl vbn_vco blo blo vdd blo blo outp outn vdd 0 vco
.nodeset v(outp)={vdd-0.14} v(outn)={vdd-0.14} v(xvco.p1)={vdd-0.14} v(xvco.n1)={vdd-0.14} v(xvco.p2)={vdd-0.14}
+ v(xvco.n2)={vdd-0.14} v(xvco.p3)={vdd-0.14} v(xvco.n3)={vdd-0.14} v(xvco.x1.tail)={vdd-0.29}
+ v(xvco.x2.tail)={vdd-0.29} v(xvco.x3.tail)={vdd-0.29} v(xvco.x4.tail)={vdd-0.29}

* probe: 1/25 of a tail, drain on stage 1's tail node
Etp tp 0 xvco.x1.tail 0 1
vtp tp tpm 0
Ntp tpm vbn_vco 0 0 nmos_lvt l=160n nfin=8

.control
op
let idc = i(vtp)
set idcv = "$&idc"
let irbdc = v(vdd) - v(xbias.rb)
set irbv = "$&irbdc"
let itail_ua = idc * 25e6
let vbn_v = v(vbn_vco)
let tail_v = v(xvco.x1.tail)
let pk_v = v(xbias.pk)
echo "itail_ua = $&itail_ua"
echo "vbn_vco_v = $&vbn_v"
echo "tail_node_v = $&tail_v"
echo "pk_v = $&pk_v"
let rt_v = v(xbias.rt)
echo "rt_v = $&rt_v"
ac dec 40 1k 1g
let ti = i(vtp) / $idcv
let tpct = mag(ti) * 100 * 0.01
let tph = 180 / pi * cph(ti)
let vb = v(vbn_vco)
let vbm = mag(vb)
let vbp = 180 / pi * cph(vb)
meas ac tail_pct_dc find tpct at=1k
meas ac tail_deg_dc find tph at=1k
meas ac tail_pct_3m find tpct at=3meg
meas ac tail_deg_3m find tph at=3meg
meas ac tail_pct_20m find tpct at=20meg
meas ac tail_deg_20m find tph at=20meg
meas ac tail_pct_100m find tpct at=100meg
meas ac tail_deg_100m find tph at=100meg
meas ac tail_pct_1g find tpct at=1g
meas ac vbn_vv_dc find vbm at=1k
meas ac vbn_deg_dc find vbp at=1k
meas ac vbn_vv_20m find vbm at=20meg
meas ac vbn_deg_20m find vbp at=20meg
meas ac vbn_vv_100m find vbm at=100meg
meas ac vbn_deg_100m find vbp at=100meg
let irb = v(vdd) - v(xbias.rb)
let rbpct = mag(irb / $irbv) * 100 * 0.01
meas ac ref_pct_dc find rbpct at=1k
meas ac ref_pct_3m find rbpct at=3meg
meas ac ref_pct_20m find rbpct at=20meg
meas ac ref_pct_100m find rbpct at=100meg
let rtm = mag(v(xbias.rt))
let tnm = mag(v(xvco.x1.tail))
meas ac rt_vv_dc find rtm at=1k
meas ac tailnode_vv_dc find tnm at=1k
meas ac tailnode_vv_20m find tnm at=20meg
meas ac tail_pct_max max tpct from=1k to=1g
echo "tail_pct_dc = $&tail_pct_dc"
echo "tail_deg_dc = $&tail_deg_dc"
echo "tail_pct_3m = $&tail_pct_3m"
echo "tail_deg_3m = $&tail_deg_3m"
echo "tail_pct_20m = $&tail_pct_20m"
echo "tail_deg_20m = $&tail_deg_20m"
echo "tail_pct_100m = $&tail_pct_100m"
echo "tail_deg_100m = $&tail_deg_100m"
echo "tail_pct_1g = $&tail_pct_1g"
echo "tail_pct_max = $&tail_pct_max"
echo "ref_pct_dc = $&ref_pct_dc"
echo "rt_vv_dc = $&rt_vv_dc"
echo "tailnode_vv_dc = $&tailnode_vv_dc"
echo "tailnode_vv_20m = $&tailnode_vv_20m"
echo "ref_pct_3m = $&ref_pct_3m"
echo "ref_pct_20m = $&ref_pct_20m"
echo "ref_pct_100m = $&ref_pct_100m"
echo "vbn_vv_dc = $&vbn_vv_dc"
echo "vbn_deg_dc = $&vbn_deg_dc"
echo "vbn_vv_20m = $&vbn_vv_20m"
echo "vbn_deg_20m = $&vbn_deg_20m"
echo "vbn_vv_100m = $&vbn_vv_100m"
echo "vbn_deg_100m = $&vbn_deg_100m"
wrdata tail_ac.txt tpct tph vbm vbp
echo bench_end
.endc
.end
