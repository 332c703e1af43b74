.subckt div2 INP INN OUTP OUTN VBN VDD VSS
.model div2_adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model div2_div d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=15p fall_delay=15p)
.model div2_dac dac_bridge(out_low={vdd-0.25} out_high={vdd} out_undef={vdd-0.125} input_load=1e-15 t_rise=20p t_fall=20p)
.model div2_inv d_inverter(rise_delay=1p fall_delay=1p)
bdiff dif VSS V=v(INP)-v(INN)
aadc [dif] [ck] div2_adc
adiv ck q div2_div
ainv q qb div2_inv
adac [q qb] [OUTP OUTN] div2_dac
.ends
