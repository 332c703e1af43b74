.subckt pfd REF FB HOLD UP UPB DN DNB PERR VDD VSS
.model pfd_adc adc_bridge(in_low={vdd*0.45} in_high={vdd*0.55} rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=15p t_fall=15p)
.model pfd_ff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=60p fall_delay=5p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=1e-15)
* flops set on REF and FB, reset by both after the delay or by HOLD
abr [REF FB HOLD] [r f h] pfd_adc
aone one pfd_one
aup one r NULL rs u ub pfd_ff
adn one f NULL rs d db pfd_ff
aand [u d] both pfd_and
aor [both h] rs pfd_or
adac [u ub d db] [UP UPB DN DNB] pfd_dac
rperr PERR VSS 10k
.ends
