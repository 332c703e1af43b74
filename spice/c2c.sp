.subckt c2c INP INN EN OUT OUTB VBN VDD VSS
* input stage
* 160 mV swing at 80 uA
R1 VDD an {2k*rscale}
R2 VDD ap {2k*rscale}
* slvt: 10 uA a fin needs 0.36 V at ss, 125 C, leaving the tail 0.18 V
Ni1 an INP tail VSS nmos_slvt l=20n nfin=4
Ni2 ap INN tail VSS nmos_slvt l=20n nfin=4
* 80 uA mirror of VBN
Nt tail VBN VSS VSS nmos_lvt l=40n nfin=8

* ac coupling, self-biased inverters
Cc1 ap gp {30f*cscale}
Cc2 an gn {30f*cscale}
* 100k over the inverter's gain of ~5 against 30 fF: 300 MHz high-pass, below the 1.1 GHz slowest input
Rf1 gp sp {100k*rscale}
Rf2 gn sn {100k*rscale}
* p:n 3:2 against 4.3:6.0 uA a fin at 0.35 V puts the trip near VDD/2
Nsp1 sp gp VDD VDD pmos_lvt l=20n nfin=3
Nsn1 sp gp VSS VSS nmos_lvt l=20n nfin=2
Nsp2 sn gn VDD VDD pmos_lvt l=20n nfin=3
Nsn2 sn gn VSS VSS nmos_lvt l=20n nfin=2

* second inverters, ckp in phase with INP
Nbp1 ckp sp VDD VDD pmos_lvt l=20n nfin=3
Nbn1 ckp sp VSS VSS nmos_lvt l=20n nfin=2
Nbp2 ckn sn VDD VDD pmos_lvt l=20n nfin=3
Nbn2 ckn sn VSS VSS nmos_lvt l=20n nfin=2


* enable flop, samples EN on the falling edge of ckp
* dynamic c2mos: loops of keepers at a mid-rail clock stop the operating point at ff, -40 C
* minimum size: ens has a whole low half period to settle
Nmp1 m1 EN VDD VDD pmos_lvt l=20n nfin=1
Nmp2 mb ckn m1 VDD pmos_lvt l=20n nfin=1
Nmn2 mb ckp m2 VSS nmos_lvt l=20n nfin=1
Nmn1 m2 EN VSS VSS nmos_lvt l=20n nfin=1
Nsl1 s1 mb VDD VDD pmos_lvt l=20n nfin=1
Nsl2 ens ckp s1 VDD pmos_lvt l=20n nfin=1
Nsl3 ens ckn s2 VSS nmos_lvt l=20n nfin=1
Nsl4 s2 mb VSS VSS nmos_lvt l=20n nfin=1
Ngp0 ensb ens VDD VDD pmos_lvt l=20n nfin=1
Ngn0 ensb ens VSS VSS nmos_lvt l=20n nfin=1

* gating: ens moves only while ckp is low, so out is already low
Nap1 ob ckp VDD VDD pmos_lvt l=20n nfin=3
Nap2 ob ens VDD VDD pmos_lvt l=20n nfin=3
Nan1 ob ckp a1 VSS nmos_lvt l=20n nfin=4
Nan2 a1 ens VSS VSS nmos_lvt l=20n nfin=4
* drives 10 fF
Nop OUT ob VDD VDD pmos_lvt l=20n nfin=8
Non OUT ob VSS VSS nmos_lvt l=20n nfin=6

* ensb moves only while ckn is high, so outb is already high
* stacked p doubled to match the nand's delay
Nrp1 r1 ckn VDD VDD pmos_lvt l=20n nfin=6
Nrp2 obb ensb r1 VDD pmos_lvt l=20n nfin=6
Nrn1 obb ckn VSS VSS nmos_lvt l=20n nfin=2
Nrn2 obb ensb VSS VSS nmos_lvt l=20n nfin=2
Nqp OUTB obb VDD VDD pmos_lvt l=20n nfin=8
Nqn OUTB obb VSS VSS nmos_lvt l=20n nfin=6

Cw_an an VSS {cwire}
Cw_ap ap VSS {cwire}
Cw_tail tail VSS {cwire}
Cw_gp gp VSS {cwire}
Cw_gn gn VSS {cwire}
Cw_sp sp VSS {cwire}
Cw_sn sn VSS {cwire}
Cw_ckp ckp VSS {cwire}
Cw_ckn ckn VSS {cwire}
Cw_m1 m1 VSS {cwire}
Cw_m2 m2 VSS {cwire}
Cw_mb mb VSS {cwire}
Cw_s1 s1 VSS {cwire}
Cw_s2 s2 VSS {cwire}
Cw_ens ens VSS {cwire}
Cw_ensb ensb VSS {cwire}
Cw_ob ob VSS {cwire}
Cw_a1 a1 VSS {cwire}
Cw_r1 r1 VSS {cwire}
Cw_obb obb VSS {cwire}
Cw_out OUT VSS {cwire}
Cw_outb OUTB VSS {cwire}
.ends c2c
