.subckt c2c INP INN EN OUT OUTB VBN VDD VSS
.model c2c_adc adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model c2c_en adc_bridge(in_low={vdd*0.45} in_high={vdd*0.55} rise_delay=1p fall_delay=1p)
.model c2c_and d_and(rise_delay=20p fall_delay=20p)
.model c2c_inv d_inverter(rise_delay=1p fall_delay=1p)
.model c2c_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=15p t_fall=15p)
bdiff dif VSS V=v(INP)-v(INN)
aadc [dif] [a] c2c_adc
aen [EN] [e] c2c_en
aand [a e] q c2c_and
ainv q qb c2c_inv
adac [q qb] [OUT OUTB] c2c_dac
.ends
