.subckt charge_pump up dn en vctrl vmid ibias vdd gnd
* BIAS
* 5 uA per nmos unit, long for output resistance and wide for 0.2 V of headroom at vctrl 0.35 V
Xbias ibias ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=2 ; 10 uA reference
Xbias_p_sink pbias ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=2 ; 10 uA for the pmos tails
Xbias_p pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1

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
Xsource vctrl vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 m=4
Xup_sink up_tail ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=20 ; 100 uA
Xup_idle vctrl up_idle up_tail gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2 ; two replica switch units
Xup_active dummy up_active up_tail gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xdn_sink dn_tail ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=20 ; 100 uA
Xdn_idle dummy dn_idle dn_tail gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2
Xdn_active vctrl dn_active dn_tail gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=2
* balances the idle down current in the dummy node
Xdummy_source dummy vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 m=4

* DUMMY NODE
* The dummy node settles where its source and sink balance, which the replica puts at vctrl within the amplifier's
* offset. A follower held it before, but its own offset of up to 13 mV, through the switch overlap, moved 15 ps of
* charge a cycle at vctrl 0.35 V. Without it the node gives way to an up/down width difference, which lowers the
* pump's gain at zero skew to about a third at vctrl 0.35 V and leaves it near one above 0.6 V.
Xdb_cap dummy gnd cap_cmim w=18u l=18u ; 0.49 pF holds the dummy node between kicks

* REPLICA BRANCH
* one half of the idle pump, built of the same unit devices so narrow-width effects cancel
Xrep_source replica vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=1 m=2
Xrep_switch replica vdd rep_tail gnd sg13_lv_nmos w=1u l=0.13u ng=1 ; one unit at the pump switches' density
Xrep_sink rep_tail ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=10 ; 50 uA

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
* The fold mirrors scale the pair currents down by five. The lower gain lets a 0.24 pF cap hold the loop stable
* against the 1.3 pF of source gates on vbp, and a larger cap would add to the negative capacitor on vctrl.
Xra_ntail ra_nt ibias gnd gnd sg13_lv_nmos w=8u l=2u ng=1 m=2 ; 10 uA
Xra_n1 ra_a replica ra_nt gnd sg13_lv_nmos w=8u l=2u ng=1
Xra_n2 ra_b vctrl_slow ra_nt gnd sg13_lv_nmos w=8u l=2u ng=1
Xra_ptail ra_pt pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 ; 10 uA
Xra_p1 ra_c replica ra_pt vdd sg13_lv_pmos w=8u l=1u ng=1
Xra_p2 ra_d vctrl_slow ra_pt vdd sg13_lv_pmos w=8u l=1u ng=1
Xra_a ra_a ra_a vdd vdd sg13_lv_pmos w=8u l=2u ng=1
Xra_b ra_b ra_b vdd vdd sg13_lv_pmos w=8u l=2u ng=1
Xra_c ra_c ra_c gnd gnd sg13_lv_nmos w=2u l=1u ng=1
Xra_d ra_d ra_d gnd gnd sg13_lv_nmos w=2u l=1u ng=1
Xra_b_fold ra_e ra_b vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xra_e ra_e ra_e gnd gnd sg13_lv_nmos w=0.4u l=1u ng=1
Xra_d_fold ra_f ra_d gnd gnd sg13_lv_nmos w=0.4u l=1u ng=1
Xra_f ra_f ra_f vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xra_out_a vbp ra_a vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xra_out_f vbp ra_f vdd vdd sg13_lv_pmos w=1.6u l=2u ng=1
Xra_out_c vbp ra_c gnd gnd sg13_lv_nmos w=0.4u l=1u ng=1
Xra_out_e vbp ra_e gnd gnd sg13_lv_nmos w=0.4u l=1u ng=1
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
