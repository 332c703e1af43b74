.subckt cp UP UPB DN DNB VCTRL IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* reference input
Npref IREF IREF VDD VDD pmos_lvt l=40n nfin=4 $ 2.5 ua a fin, gm/id 14
Npu1 vbn1 IREF VDD VDD pmos_lvt l=40n nfin=1 $ 2.5 ua
Nnd1 vbn1 vbn1 VSS VSS nmos_lvt l=40n nfin=9 $ nine, not eight: dibl down the chain

* trim dac, 0.3125 ua a fin, sums into the vbpf diode
Nnb vbpf vbn1 VSS VSS nmos_lvt l=40n nfin=1 $ the +1 of trim+1
Nn0 dac0 vbn1 VSS VSS nmos_lvt l=40n nfin=1
Nn1 dac1 vbn1 VSS VSS nmos_lvt l=40n nfin=2
Nn2 dac2 vbn1 VSS VSS nmos_lvt l=40n nfin=4
Nn3 dac3 vbn1 VSS VSS nmos_lvt l=40n nfin=8
Nn4 dac4 vbn1 VSS VSS nmos_lvt l=40n nfin=16
Ne0 vbpf TRIM0 dac0 VSS nmos_lvt l=20n nfin=1
Ne1 vbpf TRIM1 dac1 VSS nmos_lvt l=20n nfin=2
Ne2 vbpf TRIM2 dac2 VSS nmos_lvt l=20n nfin=4
Ne3 vbpf TRIM3 dac3 VSS nmos_lvt l=20n nfin=8
Ne4 vbpf TRIM4 dac4 VSS nmos_lvt l=20n nfin=16 $ enables scale with their slice

* icp/8 diodes
Npd2 vbpf vbpf VDD VDD pmos_lvt l=40n nfin=4 $ icp/8, 2.5 ua a fin at trim 31
Npm3 vbn vbpf VDD VDD pmos_lvt l=40n nfin=4
Nnd3 vbn vbn VSS VSS nmos_lvt l=40n nfin=4 $ 1/8 of the dn source

* dn source and steering
Nsn ns vbn VSS VSS nmos_lvt l=40n nfin=32 $ 2.5 ua a fin at 80 ua, gm/id 17
Nswd VCTRL DN ns VSS nmos_lvt l=20n nfin=24 $ lvt: slvt leaked at 125 c
Nswdb dump DNB ns VSS nmos_lvt l=20n nfin=24

* up source, a quarter fixed so the replica loop can never turn it off
Npv ps vbp VDD VDD pmos_lvt l=40n nfin=24 $ replica-set three quarters
Npf ps vbpf VDD VDD pmos_lvt l=40n nfin=8 $ fixed quarter from the dac
Nswu VCTRL UPB ps VDD pmos_lvt l=20n nfin=24 $ lvt: slvt leaked at 125 c
Nswub dump UP ps VDD pmos_lvt l=20n nfin=24

* replica, a full copy of the pump: the loop copies the replica's noise into the up source times the pump's size
* over the replica's, so the pump's on-state noise is (1 + that ratio) times the sources' own: 9 at one eighth,
* 2 here (pump notes, noise)
Nrn rn vbn VSS VSS nmos_lvt l=40n nfin=32 $ same current density as the pump
Nrsn x VDD rn VSS nmos_lvt l=20n nfin=24 $ same switch drop as the pump
Nrsp x VSS rp VDD pmos_lvt l=20n nfin=24
Nrpv rp vbp VDD VDD pmos_lvt l=40n nfin=24
Nrpf rp vbpf VDD VDD pmos_lvt l=40n nfin=8

* replica opamp, vbp follows x - vctrl
* both pairs sum into mirrors, so vbp is free of the input common mode
Nrnt rnt vbn1 VSS VSS nmos_lvt l=40n nfin=8 $ 2.2 ua
Nra1 rpa x rnt VSS nmos_slvt l=40n nfin=2 $ slvt pairs overlap over 0.2-0.5 v
Nra2 rpb VCTRL rnt VSS nmos_slvt l=40n nfin=2
Nrpt rpt IREF VDD VDD pmos_lvt l=40n nfin=1 $ 2.5 ua
Nrb1 rna x rpt VDD pmos_slvt l=40n nfin=2
Nrb2 rnb VCTRL rpt VDD pmos_slvt l=40n nfin=2
Nrla rpa rpa VDD VDD pmos_lvt l=40n nfin=2
Nrlb rpb rpb VDD VDD pmos_lvt l=40n nfin=2
Nrmb rna rpb VDD VDD pmos_lvt l=40n nfin=2
Nrna rna rna VSS VSS nmos_lvt l=40n nfin=2
Nrnb rnb rnb VSS VSS nmos_lvt l=40n nfin=2
Nrmn rpa rnb VSS VSS nmos_lvt l=40n nfin=2
Nrop vbp rpa VDD VDD pmos_lvt l=40n nfin=2 $ mirrored output swings rail to rail
Nron vbp rna VSS VSS nmos_lvt l=40n nfin=2
Rz vbp vbpz {4k*rscale} $ zero near 80 mhz, damps the loop at trim 0
Cc vbpz VDD {500f*cscale} $ dominant pole of the replica loop
Ck vbp VDD {50f*cscale} $ holds vbp against switch kicks

* dump follower
* two five-transistor followers share the output, which stays near its input
Ndnt dnt vbn1 VSS VSS nmos_lvt l=40n nfin=16 $ 4.4 ua, holds dump at trim 0 in dc
Nda1 dd1 VCTRL dnt VSS nmos_slvt l=40n nfin=2
Nda2 dump dump dnt VSS nmos_slvt l=40n nfin=2
Ndl1 dd1 dd1 VDD VDD pmos_lvt l=40n nfin=2
Ndl2 dump dd1 VDD VDD pmos_lvt l=40n nfin=2
Ndpt dpt IREF VDD VDD pmos_lvt l=40n nfin=2 $ 5 ua
Ndb1 de1 VCTRL dpt VDD pmos_slvt l=40n nfin=2
Ndb2 dump dump dpt VDD pmos_slvt l=40n nfin=2
Ndm1 de1 de1 VSS VSS nmos_lvt l=40n nfin=2
Ndm2 dump de1 VSS VSS nmos_lvt l=40n nfin=2
Cd dump VSS {200f*cscale} $ holds dump through a 50 ps one-sided pulse

Cw_vctrl VCTRL VSS {cwire}
Cw_vbn1 vbn1 VSS {cwire}
Cw_vbpf vbpf VSS {cwire}
Cw_vbn vbn VSS {cwire}
Cw_vbp vbp VSS {cwire}
Cw_vbpz vbpz VSS {cwire}
Cw_dac0 dac0 VSS {cwire}
Cw_dac1 dac1 VSS {cwire}
Cw_dac2 dac2 VSS {cwire}
Cw_dac3 dac3 VSS {cwire}
Cw_dac4 dac4 VSS {cwire}
Cw_ns ns VSS {cwire}
Cw_ps ps VSS {cwire}
Cw_dump dump VSS {cwire}
Cw_rn rn VSS {cwire}
Cw_rp rp VSS {cwire}
Cw_x x VSS {cwire}
Cw_rnt rnt VSS {cwire}
Cw_rpt rpt VSS {cwire}
Cw_rpa rpa VSS {cwire}
Cw_rpb rpb VSS {cwire}
Cw_rna rna VSS {cwire}
Cw_rnb rnb VSS {cwire}
Cw_dnt dnt VSS {cwire}
Cw_dd1 dd1 VSS {cwire}
Cw_dpt dpt VSS {cwire}
Cw_de1 de1 VSS {cwire}
.ends cp
