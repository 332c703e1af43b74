.subckt vco_cell INP INN OUTP OUTN VCTRL VBN B0 B1 B2 B3 B4 VDD VSS
* loads and pair
R1 VDD OUTP {650*rscale} $ 0.5 mA x 650 = 325 mV full switch, about 210 mV swing at 3.5 GHz
R2 VDD OUTN {650*rscale}
Nin1 OUTN INP TAIL VSS nmos_lvt l=20n nfin=128 $ 2 uA/fin, near weak inversion: gain > 1.41 kept at 125 C
Nin2 OUTP INN TAIL VSS nmos_lvt l=20n nfin=128
Ntail TAIL VBN VSS VSS nmos_lvt l=40n nfin=50 $ 25x the 2-fin bias diode: 0.5 mA
* fixed load
C0p OUTP VSS {42f*cscale} $ balances the top band at ss 125 c against the bottom band at ff -40 c
C0n OUTN VSS {42f*cscale}
* fine tune
Xtp OUTP VCTRL VDD VSS vco_cell_tune
Xtn OUTN VCTRL VDD VSS vco_cell_tune
* coarse bank
Xbp OUTP B0 B1 B2 B3 B4 VSS vco_cell_bank
Xbn OUTN B0 B1 B2 B3 B4 VSS vco_cell_bank
Cw_outp OUTP VSS {cwire}
Cw_outn OUTN VSS {cwire}
Cw_tail TAIL VSS {cwire}
.ends

* the kit's cards have no intrinsic gate capacitance, so a mos varactor does not tune;
* each slice is a capacitor in series with a channel whose resistance follows vdd-vctrl.
* the slices leave the load at staggered vdd-vctrl, 0.21 to 0.50 V at 3.5 GHz, so that every
* corner's window holds several of them
.subckt vco_cell_tune OUT VCTRL VDD VSS
Ct1 OUT T1 {4.5f*cscale} $ 2 fins a 3 fF: off near vgs 0.21 V; 4.5 fF for reach above vmid at ss 125 c
Ct2 OUT T2 {4.5f*cscale} $ 2 fins a 3 fF: 0.28 V; sized as slice 1
Ct3 OUT T3 {3f*cscale} $ 0.35 V
Ct4 OUT T4 {3f*cscale} $ 0.43 V
Ct5 OUT T5 {3f*cscale} $ 1 fin a 3 fF: 0.50 V
Ct6 OUT T6 {2f*cscale} $ 0.36 V, fills the gap that ff -40 c shows between slices 3 and 4
Nt1 T1 VDD VCTRL VSS nmos_slvt l=20n nfin=3
Nt2 T2 VDD VCTRL VSS nmos_lvt l=20n nfin=3
Nt3 T3 VDD VCTRL VSS nmos_rvt l=20n nfin=2
Nt4 T4 VDD VCTRL VSS nmos_sram l=20n nfin=2
Nt5 T5 VDD VCTRL VSS nmos_sram l=20n nfin=1
Nt6 T6 VDD VCTRL VSS nmos_rvt l=20n nfin=1
Rt1 T1 VCTRL {100k*rscale} $ holds the slice node at vctrl, >10x 1/(wC)
Rt2 T2 VCTRL {100k*rscale}
Rt3 T3 VCTRL {100k*rscale}
Rt4 T4 VCTRL {100k*rscale}
Rt5 T5 VCTRL {100k*rscale}
Rt6 T6 VCTRL {100k*rscale}
Cw_t1 T1 VSS {cwire}
Cw_t2 T2 VSS {cwire}
Cw_t3 T3 VSS {cwire}
Cw_t4 T4 VSS {cwire}
Cw_t5 T5 VSS {cwire}
Cw_t6 T6 VSS {cwire}
.ends

.subckt vco_cell_bank OUT B0 B1 B2 B3 B4 VSS
Cb0 OUT S0 {2.6f*cscale} $ one band step, about 3% at 3.5 GHz
Cb1 OUT S1 {5.2f*cscale}
Cb2 OUT S2 {10.4f*cscale}
Cb3 OUT S3 {20.8f*cscale}
Cb4 OUT S4 {41.6f*cscale}
Nb0 S0 B0 VSS VSS nmos_lvt l=20n nfin=3 $ 3 fins a unit: ron x wC about 0.2 at 6 GHz
Nb1 S1 B1 VSS VSS nmos_lvt l=20n nfin=6
Nb2 S2 B2 VSS VSS nmos_lvt l=20n nfin=12
Nb3 S3 B3 VSS VSS nmos_lvt l=20n nfin=24
Nb4 S4 B4 VSS VSS nmos_lvt l=20n nfin=48
Cw_s0 S0 VSS {cwire}
Cw_s1 S1 VSS {cwire}
Cw_s2 S2 VSS {cwire}
Cw_s3 S3 VSS {cwire}
Cw_s4 S4 VSS {cwire}
.ends
