.subckt tspc_div CK M0 M1 RSTB FB VDD VSS
* johnson counter q0..q3, reset state 1000
* m=00: d0 = !q2 (6), 01: d0 = !(q2|q3) (7), 10: d0 = !q3 (8)
* fb = q0, first rise on the m-th ck edge after release
* static selects a = !m1, b = m0|m1
Nsa1 a M1 VDD VDD pmos_lvt l=20n nfin=1 $ static, min size
Nsa2 a M1 VSS VSS nmos_lvt l=20n nfin=1 $ static, min size
Nsb1 bbp M0 VDD VDD pmos_lvt l=20n nfin=1 $ static, min size
Nsb2 bb M1 bbp VDD pmos_lvt l=20n nfin=1 $ static, min size
Nsb3 bb M0 VSS VSS nmos_lvt l=20n nfin=1 $ static, min size
Nsb4 bb M1 VSS VSS nmos_lvt l=20n nfin=1 $ static, min size
Nsb5 b bb VDD VDD pmos_lvt l=20n nfin=1 $ static, min size
Nsb6 b bb VSS VSS nmos_lvt l=20n nfin=1 $ static, min size
* reset, active high
Nr1 rst RSTB VDD VDD pmos_lvt l=20n nfin=1 $ drives two gates
Nr2 rst RSTB VSS VSS nmos_lvt l=20n nfin=1 $ drives two gates
* flop 0: clocked aoi22 first stage, q0 = o0
Nf0p1 f0p1 o2 VDD VDD pmos_lvt l=20n nfin=1 $ 3-stack, half period to rise
Nf0p2 f0p1 a VDD VDD pmos_lvt l=20n nfin=1 $ 3-stack, half period to rise
Nf0p3 f0p2 q3 f0p1 VDD pmos_lvt l=20n nfin=1 $ 3-stack, half period to rise
Nf0p4 f0p2 b f0p1 VDD pmos_lvt l=20n nfin=1 $ 3-stack, half period to rise
Nf0p5 f0n1 CK f0p2 VDD pmos_lvt l=20n nfin=1 $ 3-stack, half period to rise
Nf0n1 f0n1 o2 f0s1 VSS nmos_lvt l=20n nfin=1 $ fo4 ~2 ps, min size
Nf0n2 f0s1 a VSS VSS nmos_lvt l=20n nfin=1 $ fo4 ~2 ps, min size
Nf0n3 f0n1 q3 f0s2 VSS nmos_lvt l=20n nfin=1 $ fo4 ~2 ps, min size
Nf0n4 f0s2 b VSS VSS nmos_lvt l=20n nfin=1 $ fo4 ~2 ps, min size
Nf0p6 f0n2 CK VDD VDD pmos_lvt l=20n nfin=1 $ precharge, half period
Nf0n5 f0n2 f0n1 f0e VSS nmos_lvt l=20n nfin=2 $ fast fall, no o0 dip
Nf0n6 f0n2 rst f0e VSS nmos_lvt l=20n nfin=1 $ reset forces q0=1
Nf0n7 f0e CK VSS VSS nmos_lvt l=20n nfin=3 $ n2 falls before o0 dips
Nf0p7 o0 f0n2 VDD VDD pmos_lvt l=20n nfin=1 $ drives two gates
Nf0n8 o0 CK f0c VSS nmos_rvt l=20n nfin=1 $ rvt: slower than eval, less leak
Nf0n9 f0c f0n2 VSS VSS nmos_rvt l=20n nfin=1 $ rvt: slower than eval, less leak
* flops 1-3 invert: o1 = !q1, o2 = q2, o3 = !q3
Xf1 o0 CK rst o1 VDD VSS tspc_div_ff
Xf2 o1 CK VSS o2 VDD VSS tspc_div_ff
Xf3 o2 CK VSS o3 VDD VSS tspc_div_ff
Nq1 q3 o3 VDD VDD pmos_lvt l=20n nfin=1 $ feedback, min size
Nq2 q3 o3 VSS VSS nmos_lvt l=20n nfin=1 $ feedback, min size
* fb buffer
Nb1 fbb o0 VDD VDD pmos_lvt l=20n nfin=1 $ light load on o0
Nb2 fbb o0 VSS VSS nmos_lvt l=20n nfin=1 $ light load on o0
Nb3 FB fbb VDD VDD pmos_lvt l=20n nfin=2 $ pfd and logic, ~2 fF
Nb4 FB fbb VSS VSS nmos_lvt l=20n nfin=2 $ pfd and logic, ~2 fF
Cw_a a VSS {cwire}
Cw_bbp bbp VSS {cwire}
Cw_bb bb VSS {cwire}
Cw_b b VSS {cwire}
Cw_rst rst VSS {cwire}
Cw_f0p1 f0p1 VSS {cwire}
Cw_f0p2 f0p2 VSS {cwire}
Cw_f0n1 f0n1 VSS {cwire}
Cw_f0s1 f0s1 VSS {cwire}
Cw_f0s2 f0s2 VSS {cwire}
Cw_f0n2 f0n2 VSS {cwire}
Cw_f0e f0e VSS {cwire}
Cw_f0c f0c VSS {cwire}
Cw_o0 o0 VSS {cwire}
Cw_o1 o1 VSS {cwire}
Cw_o2 o2 VSS {cwire}
Cw_o3 o3 VSS {cwire}
Cw_q3 q3 VSS {cwire}
Cw_fbb fbb VSS {cwire}
Cw_fb FB VSS {cwire}
.ends tspc_div

.subckt tspc_div_ff D CK R O VDD VSS
* inverting tspc flop, o = !d; r high forces o = 1
Np1 s D VDD VDD pmos_lvt l=20n nfin=1 $ half period to rise
Np2 n1 CK s VDD pmos_lvt l=20n nfin=1 $ half period to rise
Nn1 n1 D VSS VSS nmos_lvt l=20n nfin=1 $ fo4 ~2 ps, min size
Np3 n2 CK VDD VDD pmos_lvt l=20n nfin=1 $ precharge, half period
Nn2 n2 n1 e VSS nmos_lvt l=20n nfin=2 $ fast fall, no o dip
Nn3 n2 R e VSS nmos_lvt l=20n nfin=1 $ reset
Nn4 e CK VSS VSS nmos_lvt l=20n nfin=3 $ n2 falls before o dips
Np4 O n2 VDD VDD pmos_lvt l=20n nfin=1 $ drives two gates
Nn5 O CK c VSS nmos_rvt l=20n nfin=1 $ rvt: slower than eval, less leak
Nn6 c n2 VSS VSS nmos_rvt l=20n nfin=1 $ rvt: slower than eval, less leak
Cw_s s VSS {cwire}
Cw_n1 n1 VSS {cwire}
Cw_n2 n2 VSS {cwire}
Cw_e e VSS {cwire}
Cw_c c VSS {cwire}
.ends tspc_div_ff
