.subckt vco VCTRL VBN B0 B1 B2 B3 B4 OUTP OUTN VDD VSS
X1 OUTN OUTP P1 N1 VCTRL VBN B0 B1 B2 B3 B4 VDD VSS vco_cell
X2 P1 N1 P2 N2 VCTRL VBN B0 B1 B2 B3 B4 VDD VSS vco_cell
X3 P2 N2 P3 N3 VCTRL VBN B0 B1 B2 B3 B4 VDD VSS vco_cell
X4 P3 N3 OUTP OUTN VCTRL VBN B0 B1 B2 B3 B4 VDD VSS vco_cell
.ends
