.subckt pulse_gate a_p a_n b_p b_n en out_p out_n tail load vcc vdd gnd

* LOADS
XMload_p node_p load vcc vcc sg13_hv_pmos w=6u l=0.4u ng=2 ; same triode load as the delay cell, so the swing follows the replica
XMload_n node_n load vcc vcc sg13_hv_pmos w=6u l=0.4u ng=2

* UPPER LEVEL (a)
XQa1 node_n a_p com_1 gnd npn13G2 Nx=1 ; active pair, minimum device as in the delay cell
XQa2 node_p a_n com_1 gnd npn13G2 Nx=1
XQa3 node_p a_p com_2 gnd npn13G2 Nx=1 ; twin pair, both collectors on node_p, keeps the b_n branch below 1.4 V VCE and the a load symmetric
XQa4 node_p a_n com_2 gnd npn13G2 Nx=1

* LOWER LEVEL (b shifted)
XQb1 com_1 shift_p com_0 gnd npn13G2 Nx=1
XQb2 com_2 shift_n com_0 gnd npn13G2 Nx=1

* TAIL
XQtail com_0 tail emit gnd npn13G2 Nx=1 ; one tail unit
XRtail emit gnd gnd rppd w=1u l=3.6u

* B LEVEL SHIFT
* One V_BE plus 0.15 V, so that the force device below wins against b_p by 0.15 V.
XQshift_p vcc b_p drop_p gnd npn13G2 Nx=1
XRdrop_p drop_p shift_p gnd rppd w=1u l=6.5u ; 0.15 V at 85 uA
XCdrop_p drop_p shift_p cap_cmim w=5u l=5u ; bypass, the drop alone adds 20 ps to the b path
XRsink_p shift_p gnd gnd rppd w=1u l=60u ; 85 uA at 1.5 V
XQshift_n vcc b_n drop_n gnd npn13G2 Nx=1
XRdrop_n drop_n shift_n gnd rppd w=1u l=6.5u
XCdrop_n drop_n shift_n cap_cmim w=5u l=5u
XRsink_n shift_n gnd gnd rppd w=1u l=60u

* DISABLE
* en low lets force_base rise to vcc, so shift_n sits one V_BE below vcc and the whole tail goes to node_p.
XQforce vcc force_base shift_n gnd npn13G2 Nx=1
XRforce_top vcc force_base gnd rppd w=1u l=77u ; 20 kOhm, pulls force_base 1.0 V down with en high
XRforce_bottom force_base force_foot gnd rppd w=1u l=106u ; 27.5 kOhm, sets the 40:60 divider with the switch
XMforce force_foot en gnd gnd sg13_hv_nmos w=2u l=0.45u

* OUTPUT FOLLOWERS
XQout_p vcc node_p out_p gnd npn13G2 Nx=1
XRout_p out_p gnd gnd rppd w=1u l=120u ; 55 uA, enough for one steering pair and its wire
XQout_n vcc node_n out_n gnd npn13G2 Nx=1
XRout_n out_n gnd gnd rppd w=1u l=120u

.ends
