.subckt pll REF CLKOUT FB EN FAST HOLD PRESET RSTB OUTEN BAND0 BAND1 BAND2 BAND3 BAND4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 M0 M1 PERR VDD VSS
xbias EN FAST vbn_vco vbn_div vbn_c2c iref vmid VDD VSS bias
xpfd REF FB HOLD up upb dn dnb PERR VDD VSS pfd
xcp up upb dn dnb vctrl iref TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS cp
xlpf vctrl vmid PRESET presetb VDD VSS lpf
xvco vctrl vbn_vco BAND0 BAND1 BAND2 BAND3 BAND4 outp outn VDD VSS vco
xdiv2 outp outn d2p d2n vbn_div VDD VSS div2
xc2cdiv d2p d2n VDD ck ckb vbn_c2c VDD VSS c2c
xtspc ck M0 M1 RSTB FB VDD VSS tspc_div
xc2cout outp outn OUTEN CLKOUT clkoutb vbn_c2c VDD VSS c2c

* preset complement for the filter gates
Npre_p presetb PRESET VDD VDD pmos_lvt l=20n nfin=2
Npre_n presetb PRESET VSS VSS nmos_lvt l=20n nfin=2
* block outputs carry their own wire load
Cw_presetb presetb VSS {cwire}
* the converters' complements drive no gate: 1 fF each, the least that a route to them would add; unloaded (0.15 fF
* against 8 and 6 fins) their falling edge overshoots to 0.77 V and stops ngspice's 3 ps step at ff -40 C
Cd_ckb ckb VSS {1f*cscale}
Cd_clkoutb clkoutb VSS {1f*cscale}
.ends
