.subckt tap_select a_p a_n b_p b_n sel out_p out_n tail load vcc vdd gnd

* LOADS
XMload_p out_p load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 ; same triode load as the delay cell, so the swing follows the replica
XMload_n out_n load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6

* INPUT A (sel low)
XQa_p out_n a_p com_a gnd npn13G2 Nx=1 ; same pair as the delay cell, so both paths see one cell's gain
XQa_n out_p a_n com_a gnd npn13G2 Nx=1
XQdiode_a com_a com_a foot_com_a gnd npn13G2 Nx=1 ; one V_BE keeps the tail VCE near 0.6 V, where the delay cell has its steering pair
XQtail_a foot_com_a tail emit_a gnd npn13G2 Nx=1 ; one tail unit
XRtail_a emit_a foot_a gnd rppd w=1u l=3.6u
XMen_a foot_a sel_n gnd gnd sg13_hv_nmos w=100u l=0.45u ng=10 ; about 50 Ohm on, 4 % of the tail current lost

* INPUT B (sel high)
XQb_p out_n b_p com_b gnd npn13G2 Nx=1
XQb_n out_p b_n com_b gnd npn13G2 Nx=1
XQdiode_b com_b com_b foot_com_b gnd npn13G2 Nx=1
XQtail_b foot_com_b tail emit_b gnd npn13G2 Nx=1
XRtail_b emit_b foot_b gnd rppd w=1u l=3.6u
XMen_b foot_b sel gnd gnd sg13_hv_nmos w=100u l=0.45u ng=10

* SELECT INVERTER
XMsel_p sel_n sel vdd vdd sg13_lv_pmos w=1u l=0.13u ; static, minimum size
XMsel_n sel_n sel gnd gnd sg13_lv_nmos w=0.5u l=0.13u

.ends
