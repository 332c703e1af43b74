.subckt lpf VCTRL VMID PRESET PRESETB VDD VSS

* filter, returned to vdd
* impedance at 1/1.7 of the first cut (10k, 13p, 0.65p), icp x 1.7 in the trim table: r1's noise share x 0.77
R1 VCTRL C1N {5.88k*rscale}
C1 C1N VDD {22.1p*cscale}
C2 VCTRL VDD {1.105p*cscale}
Cw_c1n C1N VSS {cwire}
Cw_vctrl VCTRL VSS {cwire}

* preset gates, both capacitors to vmid; leakage budget 1 nA on each side of vmid at 125 c
* nmos halves leak to the low side, pmos halves to the high side (gm/id tables, 0.2 V across, off): 0.85 and 0.92 nA
Npv1 VCTRL PRESET VMID VSS nmos_lvt l=40n nfin=26 $ lvt: 35 us a fin at vdd/2, ss -40 c (rvt 8.4); 16 pa low side
Npv2 VCTRL PRESETB VMID VDD pmos_sram l=40n nfin=170 $ carries while the preset drags vmid up: 3.5 us per pa at +60 mv
Npc1 C1N PRESET VMID VSS nmos_lvt l=40n nfin=26 $ as npv1: the two nmos halves take 0.85 na of the low side
Npc2 C1N PRESETB VMID VDD pmos_sram l=40n nfin=115 $ fewer than npv2: c2 and the varactors discharge through npv2

.ends lpf
