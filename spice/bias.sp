.subckt bias EN VBN_VCO VBN_DIV VBN_C2C IREF VMID VDD VSS

* enable
Nenp ENB EN VDD VDD pmos_lvt l=20n nfin=1 $ logic only
Nenn ENB EN VSS VSS nmos_lvt l=20n nfin=1 $ logic only
Cw_enb ENB VSS {cwire}

* reference voltage, vdd/2
Rtop VDD VREF {200k*rscale} $ 1.75 uA, ratio holds over spread
Rbot VREF VSS {200k*rscale}
Cw_vref VREF VSS {cwire}

* v/r core, 5 uA = vref/r
Nref X PG VDD VDD pmos_lvt l=40n nfin=1 $ 5 uA a fin, vsg near 0.4 V
Rref X VSS {68k*rscale} $ 0.35 V / 5.15 uA: outputs reach 20 uA at lower vsd
Cw_x X VSS {cwire}
Ccomp PG VDD {0.15p*cscale} $ dominant pole, rides vdd
Cw_pg PG VSS {cwire}
Noff PG EN VDD VDD pmos_lvt l=40n nfin=1 $ en low: mirrors off

* core amplifier, x on the diode side
Na1a A1D X A1T VSS nmos_slvt l=40n nfin=2 $ 1.25 uA a fin, gm/id 24 from table
Na1b PG VREF A1T VSS nmos_slvt l=40n nfin=2
Na1c A1D A1D VDD VDD pmos_lvt l=40n nfin=1 $ vsg 0.35 V at 2.5 uA a fin
Na1d PG A1D VDD VDD pmos_lvt l=40n nfin=1
Na1t A1T VBI VSS VSS nmos_lvt l=40n nfin=1 $ 5 uA, copy of vbi
Cw_a1d A1D VSS {cwire}
Cw_a1t A1T VSS {cwire}

* internal nmos reference, 5 uA
Nbi VBI PG VDD VDD pmos_lvt l=40n nfin=1 $ 1:1 with nref
Nbid VBI VBI VSS VSS nmos_lvt l=40n nfin=1 $ 5 uA a fin, matches iref sink
Nbio VBI ENB VSS VSS nmos_lvt l=40n nfin=1 $ en low: hold at zero
Cw_vbi VBI VSS {cwire}

* start-up, pulls pg down while vbi is low
Nsu1 SM ENB VDD VDD pmos_lvt l=40n nfin=1 $ off when disabled
Nsu2 S VBI SM VDD pmos_rvt l=40n nfin=1 $ weak pull-up
Nsu3 S VBI VSS VSS nmos_lvt l=40n nfin=1 $ trips near vbi 0.3 V
Nsu4 S ENB VSS VSS nmos_lvt l=40n nfin=1 $ en low: start-up off
Nsu5 PG S VSS VSS nmos_lvt l=40n nfin=1 $ kick, released by vbi
Cw_sm SM VSS {cwire}
Cw_s S VSS {cwire}

* outputs, 20 uA diodes of the interface
Nvco1 VBN_VCO PG VDD VDD pmos_lvt l=40n nfin=4 $ 20 uA
Nvco2 VBN_VCO VBN_VCO VSS VSS nmos_lvt l=40n nfin=2 $ interface diode
Nvco3 VBN_VCO ENB VSS VSS nmos_lvt l=40n nfin=1 $ en low: tails off
Cw_vbn_vco VBN_VCO VSS {cwire}
Ndiv1 VBN_DIV PG VDD VDD pmos_lvt l=40n nfin=4 $ 20 uA
Ndiv2 VBN_DIV VBN_DIV VSS VSS nmos_lvt l=40n nfin=2 $ interface diode
Ndiv3 VBN_DIV ENB VSS VSS nmos_lvt l=40n nfin=1 $ en low: tails off
Cw_vbn_div VBN_DIV VSS {cwire}
Nc2c1 VBN_C2C PG VDD VDD pmos_lvt l=40n nfin=4 $ 20 uA
Nc2c2 VBN_C2C VBN_C2C VSS VSS nmos_lvt l=40n nfin=2 $ interface diode
Nc2c3 VBN_C2C ENB VSS VSS nmos_lvt l=40n nfin=1 $ en low: tails off
Cw_vbn_c2c VBN_C2C VSS {cwire}

* pump reference sink, 10 uA
Niref IREF VBI VSS VSS nmos_lvt l=40n nfin=2 $ same density as vbi diode
Cw_iref IREF VSS {cwire}

* vmid follower, 150 uA for rout below 1 kohm at ss
Na2a A2D VREF A2T VSS nmos_slvt l=40n nfin=64 $ 1.2 uA a fin, gm/id 23 (tt), 19 (ss)
Na2b VMID VMID A2T VSS nmos_slvt l=40n nfin=64
Na2c A2D A2D VDD VDD pmos_lvt l=40n nfin=30 $ vsg near 0.35 V keeps drains matched
Na2d VMID A2D VDD VDD pmos_lvt l=40n nfin=30
Na2t A2T VBI VSS VSS nmos_lvt l=40n nfin=30 $ 30 x vbi
Na2s VMID A2D VSS VSS nmos_rvt l=40n nfin=8 $ sink boost for the c1 preset; idles near 9 uA, vmid 6 mV low
Cvm VMID VSS {1p*cscale} $ load-compensated follower
Cw_a2d A2D VSS {cwire}
Cw_a2t A2T VSS {cwire}
Cw_vmid VMID VSS {cwire}

.ends bias
