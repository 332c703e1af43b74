.subckt lpf VCTRL VMID PRESET PRESETB VDD VSS
.model lpf_sw sw(vt={vdd/2} vh=0.01 ron=1k roff=1e12)
R1 VCTRL c1n {10k*rscale}
C1 c1n VDD {13p*cscale}
C2 VCTRL VDD {0.65p*cscale}
s1 VMID VCTRL PRESET VSS lpf_sw
s2 VMID c1n PRESET VSS lpf_sw
.ends
