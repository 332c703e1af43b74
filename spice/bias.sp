.subckt bias EN FAST VBN_VCO VBN_DIV VBN_C2C IREF VMID VDD VSS

* enable
Nenp ENB EN VDD VDD pmos_lvt l=20n nfin=1 $ logic only
Nenn ENB EN VSS VSS nmos_lvt l=20n nfin=1 $ logic only
Cw_enb ENB VSS {cwire}

* v/r core, 5 uA = vgs/r: the reference is a diode's vgs, not vdd
* every pg copy at l=240n: gds/id 0.3 to 0.6 /V, so a copy whose drain sits 20 mV off nref's moves 0.01% for 10 mV
* of vdd (0.2% at l=80n); six fins keep l=80n's vsg
Nref X PG VDD VDD pmos_slvt l=240n nfin=6 $ slvt: pg high enough that the amplifier keeps gain at ss 125 c
Rref X VSS {84k*rscale} $ 0.42 V / 5 uA
Cw_x X VSS {cwire}
Nrd VREF PG VDD VDD pmos_slvt l=240n nfin=6 $ 5 uA into the diode
Nd VREF VREF VSS VSS nmos_lvt l=80n nfin=1 $ 5 uA a fin: near the zero-tc point, vgs 0.41 V from -40 to 125 c
Ndz VREF ENB VSS VSS nmos_rvt l=80n nfin=1 $ en low: held; rvt l=80n: the enabled tails move under 0.02%
Cw_vref VREF VSS {cwire}
Ccomp PG VDD {0.02p*cscale} $ dominant pole, rides vdd; small: the copies' own vdd answer is corrected to 20 mhz
Cw_pg PG VSS {cwire}
Noff PG EN VDD VDD pmos_lvt l=40n nfin=1 $ en low: mirrors off

* core amplifier, x on the diode side
Na1a A1D X A1T VSS nmos_slvt l=40n nfin=2 $ 1.25 uA a fin, gm/id 24 from table
Na1b PG VREF A1T VSS nmos_slvt l=40n nfin=2
Na1c A1D A1D VDD VDD pmos_lvt l=40n nfin=1 $ vsg 0.35 V at 2.5 uA a fin
Na1d PG A1D VDD VDD pmos_lvt l=40n nfin=1
Na1t A1T VBI VSS VSS nmos_lvt l=40n nfin=1 $ 5 uA, copy of vbi
Na1o A1D EN VDD VDD pmos_rvt l=80n nfin=1 $ en low: every node of the disabled block held, so its operating point
Na1z A1T ENB VSS VSS nmos_rvt l=80n nfin=1 $ is solved at every point (a free node failed it at ss -40 c)
Cw_a1d A1D VSS {cwire}
Cw_a1t A1T VSS {cwire}

* internal nmos reference, 5 uA
Nbi VBX PG VDD VDD pmos_slvt l=240n nfin=6 $ 1:1 with nref
Rbx VBX VBI {8k*rscale} $ 8/84 of vref (39 mV at any rscale): nbi's drain at x, as nref's, so that vdd cancels
Cw_vbx VBX VSS {cwire}
Nbid VBI VBI VSS VSS nmos_lvt l=40n nfin=1 $ 5 uA a fin, matches iref sink
Nbio VBI ENB VSS VSS nmos_lvt l=40n nfin=1 $ en low: hold at zero
Cw_vbi VBI VSS {cwire}

* start-up, pulls pg down while vbi is low
Nsu1 SM ENB VDD VDD pmos_lvt l=40n nfin=1 $ off when disabled
Nsu2 S VBI SM VDD pmos_rvt l=40n nfin=1 $ weak pull-up
Nsu3 S VBI VSS VSS nmos_lvt l=40n nfin=1 $ trips near vbi 0.3 V
Nsu4 S ENB VSS VSS nmos_lvt l=40n nfin=1 $ en low: start-up off
Nsu5 PG S VSS VSS nmos_lvt l=40n nfin=1 $ kick, released by vbi
Nsmz SM ENB VSS VSS nmos_rvt l=80n nfin=1 $ en low: held (the stack's middle was free)
Cw_sm SM VSS {cwire}
Cw_s S VSS {cwire}

* divider and converter diodes, 20 uA; drains near the core's, so vdd cancels
Ndiv1 VBN_DIV PG VDD VDD pmos_slvt l=240n nfin=24 $ 20 uA
Ndiv2 VBN_DIV VBN_DIV VSS VSS nmos_lvt l=40n nfin=2 $ interface diode
Ndiv3 VBN_DIV ENB VSS VSS nmos_lvt l=40n nfin=1 $ en low: tails off
Cw_vbn_div VBN_DIV VSS {cwire}
Nc2c1 VBN_C2C PG VDD VDD pmos_slvt l=240n nfin=24 $ 20 uA
Nc2c2 VBN_C2C VBN_C2C VSS VSS nmos_lvt l=40n nfin=2 $ interface diode
Nc2c3 VBN_C2C ENB VSS VSS nmos_lvt l=40n nfin=1 $ en low: tails off
Cw_vbn_c2c VBN_C2C VSS {cwire}

* oscillator tails: a 1/6.25 replica of a stage at full switch, held to a vdd-referenced drop
* the replica's tail drain follows vdd as the ring's does, so the tails' own drain sensitivity cancels
Rrp1 VDD RG {1.45k*rscale} $ 6.25 x the ring's 670 ohm load in two; 1/6.25 (77.6 uA): its relative noise and that of
Rrp2 RG RA {2.7375k*rscale} $ nrt, which the loop copies onto the tails: half the noise power of 1/12.5
Nrp RA RG RT VSS nmos_slvt l=20n nfin=90 $ slvt as the ring's pair: rt sits near the tails' drains, so their vdd answers cancel
* (lvt, 20 fins: -254 mhz/v settled at ss 125 c); fins swept: 30, 61, 90, 128 answer -164, -102, -85, -74 mhz/v at
* 20 mhz (ss 125 c, band 4), settled within +-50; 128 stopped an operating point at ff -40 c
Cw_rg RG VSS {cwire}
Nrt RT VBN_VCO VSS VSS nmos_lvt l=160n nfin=32 $ 1/6.25 of a 200-fin tail, same length as the ring's
Cw_ra RA VSS {cwire}
Cw_rt RT VSS {cwire}
Rx VDD RB {17.875k*rscale} $ 20 uA x 17.875k = 77.6 uA x 4.61k: 0.358 V full swing, 10% above 0.325 V, which slowed the ring
* 1.1% more hot than cold; 8.9 ns with cf
Nxc RB VREF XS VSS nmos_slvt l=40n nfin=8 $ cascode on the clean vref: xs near 0.2 V
Nxs XS VBI VSS VSS nmos_lvt l=40n nfin=4 $ 20 uA, 4 x the vbi diode
Cw_rb RB VSS {cwire}
* reference filter: the drop's noise (core, copies, sink, rx) held off vbn_vco above 20 khz; cf rides vdd
Rf RB RBF {16meg*rscale} $ 20 khz with cf: 34 dB at 1 mhz; its own noise 3.1 to 4.9 nV at vbn_vco; 8 meg with
* 1 pF would be quieter but settles through rx in 99 ns at ss, 0.27% off when fast falls
Cf RBF VDD {0.5p*cscale} $ rbf follows vdd at the ripple's rate as rb does
Cw_rbf RBF VSS {cwire}
Nbp RB FAST RBF VSS nmos_lvt l=20n nfin=4 $ bypass while fast: rbf settles with rb (1% of the tails by 57 ns at ss);
Nbn RBF FASTB RB VDD pmos_lvt l=20n nfin=4 $ 4 fins: the charge left on cf when fast falls is 50 uV (0.02%) at most
* bypass drive: fast comes from the logic, high through the bias state
Nf3 FASTB FAST VDD VDD pmos_lvt l=20n nfin=1
Nf4 FASTB FAST VSS VSS nmos_lvt l=20n nfin=1
Cw_fastb FASTB VSS {cwire}
Nxz XS ENB VSS VSS nmos_rvt l=80n nfin=1 $ en low: held
Cw_xs XS VSS {cwire}
* amplifier, output on a pmos gate so that it rides vdd as its mirror does: no vdd-tracking offset
Na2a A2D RBF A2T VSS nmos_slvt l=40n nfin=8 $ 1.25 uA a fin; 20 uA: its input noise
Na2b PK RA A2T VSS nmos_slvt l=40n nfin=8 $ ra high: pk low, more tail current
Na2c A2D A2D VDD VDD pmos_lvt l=40n nfin=4
Na2d PK A2D VDD VDD pmos_lvt l=40n nfin=4
Na2t A2T VBI VSS VSS nmos_lvt l=40n nfin=4 $ 20 uA
Na2o A2D EN VDD VDD pmos_lvt l=40n nfin=1 $ en low: amplifier off
Nko PK EN VDD VDD pmos_lvt l=40n nfin=1 $ en low: tails off
Ck PK KZ {0.1p*cscale} $ dominant pole, twice the amplifier's gm: loop gain as with 0.05p at 10 uA
Rkz KZ VDD {10k*rscale} $ zero near the vbn_vco pole, as 20k with 0.05p
Cw_kz KZ VSS {cwire}
Cw_a2d A2D VSS {cwire}
Cw_a2t A2T VSS {cwire}
Cw_pk PK VSS {cwire}
Nk VBN_VCO PK VDD VDD pmos_lvt l=40n nfin=8 $ 2.5 uA a fin as the mirror: pk sits near a2d, the pair stays saturated
Nvc VBN_VCO RG VW VSS nmos_lvt l=20n nfin=5 $ 3 uA a fin on rg, as the replica's pair: vw follows vdd as the tails' drains
Nvd VW VBN_VCO VSS VSS nmos_lvt l=160n nfin=8 $ 1/25 of a tail, drain on vw: vbn falls with vdd as the tails need
Cw_vw VW VSS {cwire}
Nvco3 VBN_VCO ENB VSS VSS nmos_lvt l=40n nfin=1 $ en low: tails off
Cw_vbn_vco VBN_VCO VSS {cwire}
* the replica loop's second pole inside the block: 71 deg or more with or without the ring's four tails (160 fF) on
* vbn_vco; without cv, unloaded, it rang at 17 ghz and stopped the pump bench at -40 c
Cv VBN_VCO VSS {0.15p*cscale} $ 0.15 pF: 71 deg unloaded at ff -40 c; 0.05 pF left 38 deg there

* pump reference sink, 10 uA
Niref IREF VBI VSS VSS nmos_lvt l=40n nfin=2 $ same density as vbi diode
Cw_iref IREF VSS {cwire}

* vmid follower of vdd/2, 150 uA for rout below 1 kohm at ss
Rtop VDD VHALF {200k*rscale} $ 1.75 uA, ratio holds over spread
Rbot VHALF VSS {200k*rscale}
Cw_vhalf VHALF VSS {cwire}
Nm2a M2D VHALF M2T VSS nmos_slvt l=40n nfin=64 $ 1.2 uA a fin, gm/id 23 (tt), 19 (ss)
Nm2b VMID VMID M2T VSS nmos_slvt l=40n nfin=64
Nm2c M2D M2D VDD VDD pmos_lvt l=40n nfin=30 $ vsg near 0.35 V keeps drains matched
Nm2d VMID M2D VDD VDD pmos_lvt l=40n nfin=30
Nm2t M2T VBI VSS VSS nmos_lvt l=40n nfin=30 $ 30 x vbi
Nm2o M2D EN VDD VDD pmos_rvt l=80n nfin=1 $ en low: follower off, nm2s holds vmid low
Nm2s VMID M2D VSS VSS nmos_rvt l=40n nfin=8 $ sink boost for the c1 preset; idles near 9 uA, vmid 6 mV low
Cvm VMID VSS {1p*cscale} $ load-compensated follower
Cw_m2d M2D VSS {cwire}
Cw_m2t M2T VSS {cwire}
Cw_vmid VMID VSS {cwire}

.ends bias
