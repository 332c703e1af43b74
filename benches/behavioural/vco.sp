.subckt vco VCTRL VBN B0 B1 B2 B3 B4 OUTP OUTN VDD VSS
* linear tuning about the preset band: f = fvmid + kvco*(vctrl - vdd/2)
.model vco_osc d_osc(cntl_array=[0 {vdd}] freq_array=[{fvmid - kvco*vdd/2} {fvmid + kvco*vdd/2}] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model vco_dac dac_bridge(out_low={vdd-0.25} out_high={vdd} out_undef={vdd-0.125} input_load=1e-15 t_rise=20p t_fall=20p)
.model vco_inv d_inverter(rise_delay=1p fall_delay=1p)
aosc VCTRL o vco_osc
ainv o ob vco_inv
adac [o ob] [OUTP OUTN] vco_dac
.ends
