.subckt abitone ref_p ref_n out_p out_n mon clk_logic vctrl_high vctrl_low
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 m_sel dll_en inj_en vcc vdd gnd

* BIAS
Xbias iu icp vmid vlo vhi swref vcc vdd gnd ptat_bias
Xdac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iu tail_line ring_line aux_line tail_feed ring_feed
+ vcc vdd gnd tail_dac
Xrepv tail_line tail_feed load_v son soff swref vcc gnd replica_bias
Xrepr ring_line ring_feed load_r son_r soff_r swref vcc gnd replica_bias

* DLL
Xvcdl ref_p ref_n d0_p d0_n c30_p c30_n c36_p c36_n tap_p tap_n dref_p dref_n m_sel tail_line load_v son soff
+ vcc vdd gnd vcdl
Xc2c_fb tap_p tap_n fb vcc vdd gnd cml_to_cmos
Xc2c_ref dref_p dref_n refc vcc vdd gnd cml_to_cmos
Xpfd refc fb dll_en up dn vdd gnd pfd
Xcp up dn dll_en vctrl vmid icp vdd gnd charge_pump
Xlf vctrl gnd loop_filter
Xmon vctrl vhi vlo vctrl_high vctrl_low vdd gnd vctrl_monitor

* INJECTION
Xrx2 ref_p ref_n r2_p r2_n soff son tail_line load_v vcc gnd delay_cell
Xpg r2_p r2_n inj_en inj_p inj_n tail_line load_v son soff vcc vdd gnd pulse_generator

* RING AND OUTPUTS
Xring inj_p inj_n n0_p n0_n n1_p n1_n n2_p n2_n ring_line load_r son_r soff_r vcc gnd ring
Xbuf n0_p n0_n out_p out_n aux_line vcc gnd output_buffer
Xdiv n1_p n1_n dv_p dv_n aux_line vcc gnd cml_divider
Xtd2 n2_p n2_n vcc gnd tap_dummy

* MONITOR AND LOGIC CLOCK
Xc2c_mon dv_p dv_n dvc vcc vdd gnd cml_to_cmos
Xmdiv dvc mon vdd gnd monitor_divider
Xc2c_rx r2_p r2_n r2c vcc vdd gnd cml_to_cmos
Xrdiv r2c clk_logic vdd gnd reference_divider

* WIRE ESTIMATE
Cwr2p r2_p gnd 5f
Cwr2n r2_n gnd 5f
.ends abitone
