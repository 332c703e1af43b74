.subckt lpf VCTRL VMID PRESET PRESETB VDD VSS

* filter, returned to vdd
R1 VCTRL C1N {10k*rscale}
C1 C1N VDD {13p*cscale}
C2 VCTRL VDD {0.65p*cscale}
Cw_c1n C1N VSS {cwire}
Cw_vctrl VCTRL VSS {cwire}

* preset gates, both capacitors to vmid
* rvt: three times the on/off ratio of lvt at mid-rail, 125 c (gm/id tables)
Npv1 VCTRL PRESET VMID VSS nmos_rvt l=40n nfin=64 $ holds vctrl against r1 while c1 settles
Npv2 VCTRL PRESETB VMID VDD pmos_rvt l=40n nfin=48 $ l=40n here: vctrl settles in 40 ns at ss
Npc1 C1N PRESET VMID VSS nmos_rvt l=40n nfin=64 $ c1 settles in about 110 ns at ss
Npc2 C1N PRESETB VMID VDD pmos_rvt l=80n nfin=32 $ pmos leaks most: l=80n halves it

.ends lpf
