.subckt bias EN FAST VBN_VCO VBN_DIV VBN_C2C IREF VMID VDD VSS
* ideal references into real diodes
ivco VDD VBN_VCO {20u/rscale}
Nd1 VBN_VCO VBN_VCO VSS VSS nmos_lvt l=40n nfin=2
idiv VDD VBN_DIV {20u/rscale}
Nd2 VBN_DIV VBN_DIV VSS VSS nmos_lvt l=40n nfin=2
ic2c VDD VBN_C2C {20u/rscale}
Nd3 VBN_C2C VBN_C2C VSS VSS nmos_lvt l=40n nfin=2
iref IREF VSS {10u/rscale}
emid vmid0 VSS VDD VSS 0.5
rmid vmid0 VMID 500
.ends
