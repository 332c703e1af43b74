* a filter with a source inside: the pump bench's capacitor reader must fail on it
.subckt lpf VCTRL VMID PRESET PRESETB VDD VSS
R1 VCTRL C1N {10k*rscale}
C1 C1N VDD {13p*cscale}
C2 VCTRL VDD {0.65p*cscale}
V1 C1N VMID 0
.ends lpf
