.subckt vco_cell INP INN OUTP OUTN VCTRL VBN B0 B1 B2 B3 B4 VDD VSS
* loads and pair
R1 VDD OUTP {670*rscale} $ 0.53 mA x 670 = 0.358 V full switch; the gates' 20k load an output with 76 uS at 3.5 GHz (100k: 15 uS): 670 runs the ring as 650 did with 100k
R2 VDD OUTN {670*rscale}
Nin1 OUTN INP TAIL VSS nmos_slvt l=20n nfin=384 $ 1.1 uA/fin at full switch; an lvt pair of 128 fins let the ring slow 7% from -40 to 125 c
Nin2 OUTP INN TAIL VSS nmos_slvt l=20n nfin=384 $ this one +2.1% (ss, band 0) to -2.0% (ff, band 31), oscillator bench: a band keeps its lock voltage over a temperature move
Ntail TAIL VBN VSS VSS nmos_lvt l=160n nfin=200 $ 6.25x the bias block's replica tail: 0.53 mA at tt, 0.358 V over 670 ohm; l=160n: the replica follows it, pushing +244 -> +6 MHz/V at ss -40 c
* fixed load
C0p OUTP VSS {38f*cscale} $ balances the top band at ss 125 c against the bottom band at ff 125 c, with the pair's gates
C0n OUTN VSS {38f*cscale}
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

* mos varactors, channel on vctrl: vctrl up, vgs down, less inversion charge, f up. a slice's c-v step sits
* near vctrl = vgate - vt. gates on the output (mean vdd - 0.14 V) put the steps in the lower half of the window;
* the top half needs a gate above the output's own level, so two slices hang on the output through a series
* capacitor with the gate held at vdd. every gate stays referred to vdd, as vctrl is. the total swing is set
* by the slowest band at ff -40 c, which must still reach 3.0 GHz at vdd 0.665 V.
.subckt vco_cell_tune OUT VCTRL VDD VSS
Cs1 OUT G1 {35f*cscale} $ 5x the slice in inversion: keeps 70% of its swing
Rg1 VDD G1 {20k*rscale} $ 0.8 ns with cs: a vctrl step settles in 2 ns (100k: 4 ns, tables zig-zagged); 26k across the load, r1 raised for it
Na1 VCTRL G1 VCTRL VCTRL nmos_slvt l=80n nfin=35 $ top of the window: step near vdd - 0.19 V
Cw_g1 G1 VSS {cwire}
Cs2 OUT G2 {25f*cscale}
Rg2 VDD G2 {20k*rscale} $ thermal noise of both: about -106 dBc/Hz at 1 MHz
Na2 VCTRL G2 VCTRL VCTRL nmos_lvt l=80n nfin=25 $ step near vdd - 0.25 V
Cw_g2 G2 VSS {cwire}
Nd1 VCTRL OUT VCTRL VCTRL nmos_slvt l=80n nfin=20 $ around vmid
Nd2 VCTRL OUT VCTRL VCTRL nmos_rvt l=80n nfin=25
Nd3 VCTRL OUT VCTRL VCTRL nmos_sram l=80n nfin=35 $ bottom of the window: step near 0.17 V at tt
.ends

.subckt vco_cell_bank OUT B0 B1 B2 B3 B4 VSS
Cb0 OUT S0 {2.1f*cscale} $ one band step, about 2.5% at 3.5 GHz: reach and flat kvco within a step at ss 125 c
Cb1 OUT S1 {4.2f*cscale}
Cb2 OUT S2 {8.4f*cscale}
Cb3 OUT S3 {16.8f*cscale}
Cb4 OUT S4 {33.6f*cscale}
Nb0 S0 B0 VSS VSS nmos_lvt l=20n nfin=9 $ 9 fins a unit: vdd moves ron, and 3 fins pushed -133 MHz/V at tt 125 c
Nb1 S1 B1 VSS VSS nmos_lvt l=20n nfin=18
Nb2 S2 B2 VSS VSS nmos_lvt l=20n nfin=36
Nb3 S3 B3 VSS VSS nmos_lvt l=20n nfin=72
Nb4 S4 B4 VSS VSS nmos_lvt l=20n nfin=144
Rs0 OUT S0 {4meg*rscale} $ an off switch's node follows its output: floating, it took vdd's ripple through cb and leaked it back in some 8 ns (design review p5)
Rs1 OUT S1 {2meg*rscale} $ 1/2^k of rs0: each bit's node 13 ns with its cb; an on bit draws out/rs (1meg/2^k: 15 uA, band 31 1.6% fast, drift margin lost at ff -40 c)
Rs2 OUT S2 {1meg*rscale}
Rs3 OUT S3 {500k*rscale}
Rs4 OUT S4 {250k*rscale}
Cw_s0 S0 VSS {cwire}
Cw_s1 S1 VSS {cwire}
Cw_s2 S2 VSS {cwire}
Cw_s3 S3 VSS {cwire}
Cw_s4 S4 VSS {cwire}
.ends
