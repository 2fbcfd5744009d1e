.subckt tspc_stage clk q q_n vdd gnd
Ain [clk] [d_clk] tspc_adc
Aone d_one tspc_one
Atoggle d_one d_clk NULL NULL d_q d_q_n tspc_toggle
Aout [d_q d_q_n] [q q_n] tspc_dac

.model tspc_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model tspc_one d_pullup
.model tspc_toggle d_tff(clk_delay=80p set_delay=80p reset_delay=80p rise_delay=1p fall_delay=1p)
.model tspc_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=40p t_fall=40p)
.ends
