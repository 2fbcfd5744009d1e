.subckt pfd ref fb en up dn vdd gnd
* ENABLE RETIMING
* Both flops are cleared while en is low and let go on falling ref edges, so the first rising ref edge after release
* pairs with the first rising fb edge whenever the VCDL delay is within half a period of T_ref. The reset lifts about
* 0.45 ns after the falling edge, so ref and fb reach the phase flops through equal 0.35 ns delay gates to centre
* that window.
Xref_inv ref_b ref vdd gnd sg13g2_inv_1
Xfb_inv fb_b fb vdd gnd sg13g2_inv_1
Xref_delay ref_d ref vdd gnd sg13g2_dlygate4sd3_1
Xfb_delay fb_d fb vdd gnd sg13g2_dlygate4sd3_1
Xsync1 en_1 en_1_n ref_b en en vdd gnd sg13g2_dfrbp_1
Xsync2 en_s en_s_n ref_b en_1 en vdd gnd sg13g2_dfrbp_1
* Two idle flops load fb_b as the retiming flops load ref_b. Without them the ref inverter's heavier load leaves up
* 1.4 ps wider than dn at zero skew (vdd 1.14 V).
Xfb_load1 fb_load1 fb_load1_n fb_b vdd vdd vdd gnd sg13g2_dfrbp_1
Xfb_load2 fb_load2 fb_load2_n fb_b vdd vdd vdd gnd sg13g2_dfrbp_1

* PHASE FLOPS
Xflop_up q_up q_up_n ref_d vdd reset_n vdd gnd sg13g2_dfrbp_1
Xflop_dn q_dn q_dn_n fb_d vdd reset_n vdd gnd sg13g2_dfrbp_1

* DELAYED RESET
* the buffer stretches the up/down overlap to 0.44 ns, past the pump switch turn-on, which removes the dead zone
Xboth both_n q_up q_dn vdd gnd sg13g2_nand2_1
* mirror of the reset nand so that q_up and q_dn see the same load
Xboth_dummy both_dummy q_dn q_up vdd gnd sg13g2_nand2_1
Xdelay both_n_d both_n vdd gnd sg13g2_buf_1
Xreset reset_n both_n_d en_s vdd gnd sg13g2_and2_1

* OUTPUT BUFFERS
Xbuf_up up q_up vdd gnd sg13g2_buf_2
Xbuf_dn dn q_dn vdd gnd sg13g2_buf_2
.ends
