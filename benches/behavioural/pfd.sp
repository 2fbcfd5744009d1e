.subckt pfd ref fb en up dn vdd gnd
* INPUTS
Ain [ref fb en] [d_ref d_fb d_en] pfd_adc
Aref_inv d_ref d_ref_n pfd_inv
Aen_inv d_en d_en_n pfd_inv
Aone d_one pfd_one

* ENABLE RETIMING ON FALLING REF
Async1 d_en d_ref_n NULL d_en_n d_en_1 d_en_1_n pfd_flop
Async2 d_en_1 d_ref_n NULL d_en_n d_en_s d_en_s_n pfd_flop

* PHASE FLOPS WITH DELAYED RESET
Aup d_one d_ref NULL d_reset d_up d_up_n pfd_flop
Adn d_one d_fb NULL d_reset d_dn d_dn_n pfd_flop
Aboth [d_up d_dn] d_both pfd_and_delay
Areset [d_both d_en_s_n] d_reset pfd_or

* OUTPUTS
Aout [d_up d_dn] [up dn] pfd_dac

.model pfd_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup
.model pfd_flop d_dff(clk_delay=600p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
* clock to output and the reset path match the transistor block at typical (0.6 ns and a 0.45 ns overlap)
.model pfd_and_delay d_and(rise_delay=393p fall_delay=393p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.ends
