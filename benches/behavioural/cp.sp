.subckt cp UP UPB DN DNB VCTRL IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
* pump current set by the trim code, 2.5 uA a step
rref IREF VDD 30k
bcp VSS VCTRL I={2.5u/rscale}*(1 + (v(TRIM0)>vdd/2) + 2*(v(TRIM1)>vdd/2) + 4*(v(TRIM2)>vdd/2) + 8*(v(TRIM3)>vdd/2) + 16*(v(TRIM4)>vdd/2))*(1/(1+exp(-(v(UP)-vdd/2)/0.02)) - 1/(1+exp(-(v(DN)-vdd/2)/0.02)))
.ends
