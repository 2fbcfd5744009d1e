.subckt charge_pump up dn en vctrl vmid ibias vdd gnd
* BIAS
* 5 uA per nmos unit, long for output resistance and wide for 0.2 V of headroom at vctrl 0.35 V
Xbias bias_sd ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=2 ; 10 uA reference
* The reference has its own cascode, so it sees the low drain voltage of the sinks and their current stays within
* 103 to 111 uA over corners (86 uA at fast with a bare diode).
Xbias_cas ibias vcas bias_sd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xbias_p_sink pbias ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=2 ; 10 uA for the pmos tails
Xbias_p pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1
* Cascode gate: a weak diode at 10 uA puts it 0.55 to 0.70 V over corners, so the sinks keep 90 to 170 mV and the
* cascodes about 100 mV at vctrl 0.35 V.
Xcas_src vcas pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1
Xcas_diode vcas vcas gnd gnd sg13_lv_nmos w=1u l=2u ng=1

* SWITCH DRIVE
* Up and down drive identical nmos steering pairs through identical gates. Each pair is steered to vctrl on one
* side only, so equal up and down pulses cancel in charge.
* A cross-coupled nand pair turns the incoming side on before the outgoing side goes off. The tails then never dip,
* and a dip would lower the mean sink current below the replica's.
Xen_inv en_n en vdd gnd sg13g2_inv_1
Xup_gate up_set up en vdd gnd sg13g2_nand2_1
Xup_inv up_reset up_set vdd gnd sg13g2_inv_1
Xup_latch_active up_active up_set up_idle vdd gnd sg13g2_nand2_2
Xup_latch_idle up_idle up_reset up_active vdd gnd sg13g2_nand2_2
Xdn_gate dn_set dn en vdd gnd sg13g2_nand2_1
Xdn_inv dn_reset dn_set vdd gnd sg13g2_inv_1
Xdn_latch_active dn_active dn_set dn_idle vdd gnd sg13g2_nand2_2
Xdn_latch_idle dn_idle dn_reset dn_active vdd gnd sg13g2_nand2_2

* PUMP
* The source feeds vctrl all the time and the up sink takes it back unless up is active, so up gives +I and down -I.
* Sources are four units of 25 uA at low overdrive for 0.29 V of headroom at vctrl 0.85 V and vdd 1.14 V.
* While a pair changes over, both of its switches conduct and share the tail by their drain voltages. Two switch
* units instead of four double the switch drop, which halves the charge that a dummy node away from vctrl moves.
* Each switch change moves the tail node by the dummy-to-vctrl difference, and its capacitance carries that charge
* to vctrl twice a cycle. The cascodes cut the tail node to the small cascode drain: 0.65 ps/mV of dummy offset at
* vctrl 0.415 V instead of 1.9 ps/mV.
Xsource vctrl vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 m=4
Xup_sink up_sd ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=20 ; 100 uA
Xup_cas up_tail vcas up_sd gnd sg13_lv_nmos w=10u l=0.13u ng=1 m=2 ; short, for a small drain
Xup_idle vctrl up_idle up_tail gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2 ; two replica switch units
Xup_active dummy up_active up_tail gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xdn_sink dn_sd ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=20 ; 100 uA
Xdn_cas dn_tail vcas dn_sd gnd sg13_lv_nmos w=10u l=0.13u ng=1 m=2
Xdn_idle dummy dn_idle dn_tail gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xdn_active vctrl dn_active dn_tail gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2
* balances the idle down current in the dummy node; its gate comes from the dummy amplifier
Xdummy_source dummy vbd vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 m=4

* DUMMY NODE
* An amplifier holds the dummy node at vctrl through the dummy source. Left to settle where its own source and sink
* balance, the node moved by tens of millivolts with the skew: the pump's gain fell to 0.35 of nominal at vctrl
* 0.415 V and a DLL started 30 ps off stopped 18 ps short of lock. A follower held it before, but with an offset of up
* to 13 mV.
Xdb_cap dummy gnd cap_cmim w=18u l=18u ; 0.49 pF holds the dummy node between kicks

* DUMMY AMPLIFIER
* The replica amplifier's circuit with the dummy node in place of the replica and vctrl itself as the reference.
* Its output devices must see the drain voltage of their diodes: with 1u-long nmos loads at 0.37 V against 0.6 V at
* the output, the nmos mirrors gave 10 % more current (drain-induced, whatever their length) and the offset was 1.4 to
* 5.6 mV. Weak nmos loads at about 0.55 V bring it within 1.8 mV at every corner and vctrl.
Xda_ntail da_nt ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=2 ; 10 uA
Xda_n1 da_a dummy da_nt gnd sg13_lv_nmos w=8u l=2u ng=1
Xda_n2 da_b vctrl da_nt gnd sg13_lv_nmos w=8u l=2u ng=1
Xda_ptail da_pt pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ; 10 uA
Xda_p1 da_c dummy da_pt vdd sg13_lv_pmos w=8u l=1u ng=1
Xda_p2 da_d vctrl da_pt vdd sg13_lv_pmos w=8u l=1u ng=1
Xda_a da_a da_a vdd vdd sg13_lv_pmos w=8u l=2u ng=1
Xda_b da_b da_b vdd vdd sg13_lv_pmos w=8u l=2u ng=1
Xda_c da_c da_c gnd gnd sg13_lv_nmos w=1.5u l=4u ng=1 ; weak, for 0.55 V
Xda_d da_d da_d gnd gnd sg13_lv_nmos w=1.5u l=4u ng=1
Xda_b_fold da_e da_b vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1 ; one fifth
Xda_e da_e da_e gnd gnd sg13_lv_nmos w=0.3u l=4u ng=1
Xda_d_fold da_f da_d gnd gnd sg13_lv_nmos w=0.3u l=4u ng=1 ; one fifth
Xda_f da_f da_f vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xda_out_a vbd da_a vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xda_out_f vbd da_f vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xda_out_c vbd da_c gnd gnd sg13_lv_nmos w=0.3u l=4u ng=1
Xda_out_e vbd da_e gnd gnd sg13_lv_nmos w=0.3u l=4u ng=1
Xda_comp vbd dummy cap_cmim w=12.5u l=12.5u ; 0.24 pF splits the poles as in the replica amplifier

* REPLICA BRANCH
* one half of the idle pump, built of the same unit devices so narrow-width effects cancel
Xrep_source replica vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 m=2
Xrep_switch replica vdd rep_tail gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; one unit at the pump switches' density
Xrep_sink rep_sd ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=10 ; 50 uA
Xrep_cas rep_tail vcas rep_sd gnd sg13_lv_nmos w=10u l=0.13u ng=1 ; half the pump's cascode

* REPLICA REFERENCE
* The replica amplifier sees vctrl through a 0.2 us low-pass. If the replica tracked vctrl within the DLL band, the
* sources would follow it and act as a negative capacitor of four times the replica node on vctrl.
* Poly keeps the filter free of junction leakage. The filter is bypassed while en is low, so that the replica has
* settled at vmid when the DLL is released.
Xref_filter vctrl vctrl_slow gnd rppd w=0.5u l=780u ; 400 kOhm
Xref_cap vctrl_slow gnd cap_cmim w=18u l=18u ; 0.49 pF
Xref_bypass vctrl_slow en_n vctrl gnd sg13_lv_nmos w=1u l=0.13u ng=1

* REPLICA AMPLIFIER
* Complementary input pairs cover vctrl from 0.35 to 0.85 V at vdd 1.14 V, where neither pair alone works.
* Both pairs are folded into mirrors so that vbp can swing to 0.5 V while the nmos pair sits at 0.85 V.
* The loop is a two-stage amplifier whose second stage is the replica source, so the cap across it splits the poles.
* The fold mirrors scale the pair currents down by five. The nmos loads are weak, as in the dummy amplifier, which
* took the offset from 1.4 to 5.6 mV down to within 1.8 mV. The lower gain lets a 0.24 pF cap hold the loop stable
* against the 1.3 pF of source gates on vbp, and a larger cap would add to the negative capacitor on vctrl.
Xra_ntail ra_nt ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=2 ; 10 uA
Xra_n1 ra_a replica ra_nt gnd sg13_lv_nmos w=8u l=2u ng=1
Xra_n2 ra_b vctrl_slow ra_nt gnd sg13_lv_nmos w=8u l=2u ng=1
Xra_ptail ra_pt pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ; 10 uA
Xra_p1 ra_c replica ra_pt vdd sg13_lv_pmos w=8u l=1u ng=1
Xra_p2 ra_d vctrl_slow ra_pt vdd sg13_lv_pmos w=8u l=1u ng=1
Xra_a ra_a ra_a vdd vdd sg13_lv_pmos w=8u l=2u ng=1
Xra_b ra_b ra_b vdd vdd sg13_lv_pmos w=8u l=2u ng=1
Xra_c ra_c ra_c gnd gnd sg13_lv_nmos w=1.5u l=4u ng=1
Xra_d ra_d ra_d gnd gnd sg13_lv_nmos w=1.5u l=4u ng=1
Xra_b_fold ra_e ra_b vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xra_e ra_e ra_e gnd gnd sg13_lv_nmos w=0.3u l=4u ng=1
Xra_d_fold ra_f ra_d gnd gnd sg13_lv_nmos w=0.3u l=4u ng=1
Xra_f ra_f ra_f vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xra_out_a vbp ra_a vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xra_out_f vbp ra_f vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xra_out_c vbp ra_c gnd gnd sg13_lv_nmos w=0.3u l=4u ng=1
Xra_out_e vbp ra_e gnd gnd sg13_lv_nmos w=0.3u l=4u ng=1
Xra_comp vbp replica cap_cmim w=12.5u l=12.5u ; 0.24 pF

* PRESET BUFFER
* 40 uA tails, so it can hold vctrl against the pump while the sources settle
Xpb_ntail pb_nt ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=8
Xpb_n1 pb_nd vmid pb_nt gnd sg13_lv_nmos w=4u l=0.5u ng=1
Xpb_n2 preset preset pb_nt gnd sg13_lv_nmos w=4u l=0.5u ng=1
Xpb_nload1 pb_nd pb_nd vdd vdd sg13_lv_pmos w=8u l=2u ng=1
Xpb_nload2 preset pb_nd vdd vdd sg13_lv_pmos w=8u l=2u ng=1
Xpb_ptail pb_pt pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=4
Xpb_p1 pb_pd vmid pb_pt vdd sg13_lv_pmos w=8u l=0.5u ng=1
Xpb_p2 preset preset pb_pt vdd sg13_lv_pmos w=8u l=0.5u ng=1
Xpb_pload1 pb_pd pb_pd gnd gnd sg13_lv_nmos w=2u l=1u ng=1
Xpb_pload2 preset pb_pd gnd gnd sg13_lv_nmos w=2u l=1u ng=1

* PRESET SWITCH
* wide because both halves see only 0.55 V of gate drive at vmid and vdd 1.14 V
Xpre_n vctrl en_n preset gnd sg13_lv_nmos w=5u l=0.13u ng=1
Xpre_p vctrl en preset vdd sg13_lv_pmos w=5u l=0.13u ng=1
.ends
