.subckt tspc_div CK M0 M1 RSTB FB VDD VSS
* ratio fixed by the deck's mdiv parameter
.model tspc_adc adc_bridge(in_low={vdd*0.45} in_high={vdd*0.55} rise_delay=1p fall_delay=1p)
.model tspc_div_m d_fdiv(div_factor={mdiv} high_cycles=3 i_count=0 rise_delay=30p fall_delay=30p)
.model tspc_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=15p t_fall=15p)
aadc [CK] [c] tspc_adc
adiv c q tspc_div_m
adac [q] [FB] tspc_dac
.ends
