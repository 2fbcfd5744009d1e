.subckt pulse_gate a_p a_n b_p b_n en out_p out_n tail load vcc vdd gnd

* The pulse is high while a_n and b_n are both low (reference high, its copy three cells later still low). It is an
* emitter-coupled NOR of single-ended inputs against their own mid level: the start (a_n falling) and the end (b_n
* rising) pass through the same devices, so the pulse is as wide as the three-cell delay. The first version stacked
* a over a level-shifted b: the shift made the pulse 10 ps too wide, and its off state glitched by 80 mV at each
* reference edge, which pulled the ring even with injection disabled (design notes, Injection pattern).

* LOADS
XMload_p node_p load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 ; same triode load as the delay cell, so the swing follows the replica
XMload_n node_n load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6

* NOR
* Any input above the mid level takes the tail to node_p (pulse off). When a and b hand over the current between
* them (the reference's falling edge and three cells after it) node_p keeps the whole tail, so nothing moves.
XQa node_p a_n com gnd npn13G2 Nx=1 ; minimum device, the input load of a delay cell
XQb node_p b_n com gnd npn13G2 Nx=1
XQforce node_p force_base com gnd npn13G2 Nx=1
XQref node_n mid com gnd npn13G2 Nx=1
* The unused input sides carry the same base as a_n and b_n, with base tied to emitter so they never conduct.
XQa_dummy vcc a_p a_p gnd npn13G2 Nx=1
XQb_dummy vcc b_p b_p gnd npn13G2 Nx=1

* MID LEVEL
* The mean of both input pairs, vcc less half the swing; the cap holds it through the edges.
XRmid_ap a_p mid gnd rppd w=0.5u l=360u ; about 200 kOhm each, 1.5 uA of input load at full swing
XRmid_an a_n mid gnd rppd w=0.5u l=360u
XRmid_bp b_p mid gnd rppd w=0.5u l=360u
XRmid_bn b_n mid gnd rppd w=0.5u l=360u
XCmid mid vcc cap_cmim w=10u l=10u

* CASCODE AND TAIL
* The cascode keeps the tail unit's VCE near 0.8 V and its own under 1 V at the fast corner (BVCEO 1.4 V).
XQcas com cas_base tail_c gnd npn13G2 Nx=1
XQcas_bias vcc vcc cas_base gnd npn13G2 Nx=1
XRcas_bias cas_base gnd gnd rppd w=0.5u l=90u ; about 30 uA
XQtail tail_c tail emit gnd npn13G2 Nx=1 ; one tail unit
XRtail emit gnd gnd rppd w=1u l=3.6u

* DISABLE
* en low lets force_base rise to vcc, above both inputs, so the whole tail stays on node_p (pulse off).
XRforce_top vcc force_base gnd rppd w=1u l=77u ; 20 kOhm, pulls force_base 1.0 V down with en high
XRforce_bottom force_base force_foot gnd rppd w=1u l=106u ; 27.5 kOhm, sets the 40:60 divider with the switch
XMforce force_foot en gnd gnd sg13_hv_nmos w=2u l=0.45u

* OUTPUT FOLLOWERS
XQout_p vcc node_p out_p gnd npn13G2 Nx=1
XRout_p out_p gnd gnd rppd w=1u l=120u ; 55 uA, enough for one steering pair and its wire
XQout_n vcc node_n out_n gnd npn13G2 Nx=1
XRout_n out_n gnd gnd rppd w=1u l=120u

.ends
