* operating point of bias, detector, pump and filter with hold on, for the loop's initial conditions
.include header.spice
.include cells.spice
.include start.param
.options method=trap

vdd vdd 0 {vdd}
vref ref 0 0
vfb fb 0 0
vhold hold 0 {vdd}
vpreset preset 0 0
vpresetb presetb 0 {vdd}
vt0 t0 0 {vdd*trim0}
vt1 t1 0 {vdd*trim1}
vt2 t2 0 {vdd*trim2}
vt3 t3 0 {vdd*trim3}
vt4 t4 0 {vdd*trim4}
vctrl vctrl 0 {vpre}

xbias vdd vbn_vco vbn_div vbn_c2c iref vmid vdd 0 bias
xpfd ref fb hold up upb dn dnb perr vdd 0 pfd
xcp up upb dn dnb vctrl iref t0 t1 t2 t3 t4 vdd 0 cp
xlpf vctrl vmid preset presetb vdd 0 lpf

.control
op
print all > start_op.txt
echo bench_end
.endc
.end
