.subckt vco_cell INP INN OUTP OUTN VCTRL VBN B0 B1 B2 B3 B4 VDD VSS
* loads and pair
R1 VDD OUTP {500*rscale} $ 0.5 mA x 500 = 250 mV swing
R2 VDD OUTN {500*rscale}
Nin1 OUTN INP TAIL VSS nmos_lvt l=20n nfin=128 $ 2 uA/fin, near weak inversion: gain > 1.41 kept at 125 C
Nin2 OUTP INN TAIL VSS nmos_lvt l=20n nfin=128
Ntail TAIL VBN VSS VSS nmos_lvt l=40n nfin=50 $ 25x the 2-fin bias diode: 0.5 mA
* fixed load
C0p OUTP VSS {52f*cscale} $ sets the top band near 5.9 GHz at tt
C0n OUTN VSS {52f*cscale}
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
* each slice is a capacitor in series with a channel whose resistance follows vdd-vctrl
.subckt vco_cell_tune OUT VCTRL VDD VSS
Ct1 OUT T1 {6f*cscale} $ smallest slice, sharp subthreshold step
Ct2 OUT T2 {13f*cscale}
Ct3 OUT T3 {22f*cscale} $ broad near-threshold step carries the low end
Nt1 T1 VDD VCTRL VSS nmos_slvt l=20n nfin=4 $ most fins per fF: switches at the highest vctrl
Nt2 T2 VDD VCTRL VSS nmos_lvt l=20n nfin=4 $ middle step
Nt3 T3 VDD VCTRL VSS nmos_rvt l=20n nfin=3 $ fewest fins per fF: lowest vctrl
Rt1 T1 VCTRL {100k*rscale} $ holds the slice node at vctrl, >10x 1/(wC)
Rt2 T2 VCTRL {100k*rscale}
Rt3 T3 VCTRL {100k*rscale}
Cw_t1 T1 VSS {cwire}
Cw_t2 T2 VSS {cwire}
Cw_t3 T3 VSS {cwire}
.ends

.subckt vco_cell_bank OUT B0 B1 B2 B3 B4 VSS
Cb0 OUT S0 {3f*cscale} $ one band step, about 3% at 3.5 GHz
Cb1 OUT S1 {6f*cscale}
Cb2 OUT S2 {12f*cscale}
Cb3 OUT S3 {24f*cscale}
Cb4 OUT S4 {48f*cscale}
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
