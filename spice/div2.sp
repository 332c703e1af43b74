.subckt div2 INP INN OUTP OUTN VBN VDD VSS
* replica of one latch at the clock crossing, 20 uA against 100 uA
Nr1 pd VBN VSS VSS nmos_lvt l=40n nfin=2
Nr2 pd pd VDD VDD pmos_lvt l=40n nfin=4
Nr3 vbh pd VDD VDD pmos_lvt l=40n nfin=4
Rd vbh vbc {2.5k*rscale}
* 2.5 uA a fin, as one clock device at the crossing
Nr4 vbc vbc rt VSS nmos_slvt l=20n nfin=8
* 6.7 uA a fin, as the tail
Nr5 rt VBN VSS VSS nmos_lvt l=40n nfin=3

* clock coupling
* hold gates sit 50 mV above track gates, so both latches hold at the clock crossing
Cc1 INP ckpt {20f*cscale}
Cc2 INN cknt {20f*cscale}
Cc3 INP ckph {20f*cscale}
Cc4 INN cknh {20f*cscale}
Rb1 ckpt vbc {40k*rscale}
Rb2 cknt vbc {40k*rscale}
Rb3 ckph vbh {40k*rscale}
Rb4 cknh vbh {40k*rscale}

* master tracks on ckp, slave on ckn
Xm OUTN OUTP ckpt cknh mq mqb VBN VDD VSS div2_latch
Xs mq mqb cknt ckph OUTP OUTN VBN VDD VSS div2_latch

Cw_pd pd VSS {cwire}
Cw_vbh vbh VSS {cwire}
Cw_vbc vbc VSS {cwire}
Cw_rt rt VSS {cwire}
Cw_ckpt ckpt VSS {cwire}
Cw_cknt cknt VSS {cwire}
Cw_ckph ckph VSS {cwire}
Cw_cknh cknh VSS {cwire}
Cw_mq mq VSS {cwire}
Cw_mqb mqb VSS {cwire}
Cw_outp OUTP VSS {cwire}
Cw_outn OUTN VSS {cwire}
.ends div2

.subckt div2_latch D DB CK CKB Q QB VBN VDD VSS
* loads
* 360 mV swing at 100 uA, held over R spread by the V/R bias
R1 VDD Q {3.6k*rscale}
R2 VDD QB {3.6k*rscale}

* track pair
* 3.6 uA a fin balanced, gm/ID 17 (tt) and 13 (ss)
Nd1 QB D st VSS nmos_slvt l=20n nfin=14
Nd2 Q DB st VSS nmos_slvt l=20n nfin=14

* hold pair
* loop gain gm*R about 2 at ss, 125 C
Nh1 QB Q sh VSS nmos_slvt l=20n nfin=14
Nh2 Q QB sh VSS nmos_slvt l=20n nfin=14

* clock pair
* 2.5 uA a fin at the crossing, gm/ID near 20, steers within the 200 mV clock
Nc1 st CK tl VSS nmos_slvt l=20n nfin=20
Nc2 sh CKB tl VSS nmos_slvt l=20n nfin=20

* tail
* below the 10 uA a fin of VBN, so it sits near 0.1 V and the replica sets the current
Nt tl VBN VSS VSS nmos_lvt l=40n nfin=15

Cw_st st VSS {cwire}
Cw_sh sh VSS {cwire}
Cw_tl tl VSS {cwire}
.ends div2_latch
