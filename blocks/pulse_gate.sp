.subckt pulse_gate a0_p a0_n a1_p a1_n b0_p b0_n b1_p b1_n en out_p out_n tail load vcc vdd gnd

* The pulse is high from the start interpolator's rising edge to the end interpolator's rising edge. Both edges
* pass through an identical interpolator and the same NOR. a0 and a1 carry the same edge, so the start
* interpolator only adds its own delay. b0 and b1 are one cell delay apart, and the end interpolator places its
* edge a fraction of that delay after b0, set by the ratio of its two tail currents. With an interpolator on the end
* path alone, the pulse would carry its whole delay (33 ps too wide at M = 6 by the estimate of design review C1).

* START INTERPOLATOR
XMs_load_p s_p load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 m=2 ; two cell loads for two tail units, so the swing follows the replica
XMs_load_n s_n load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 m=2
XCs_p1 s_p vcc cap_cmim w=2.95u l=2.95u ; twice the delay cell's trim, so the time constant is a cell's
XCs_p2 s_p vcc cap_cmim w=2.95u l=2.95u
XCs_n1 s_n vcc cap_cmim w=2.95u l=2.95u
XCs_n2 s_n vcc cap_cmim w=2.95u l=2.95u
XQs0_p s_n a0_p s0_com gnd npn13G2 Nx=1 ; each input is a tap selector's input stage
XQs0_n s_p a0_n s0_com gnd npn13G2 Nx=1
XQs0_diode s0_com s0_com s0_foot gnd npn13G2 Nx=1
XQs0_tail s0_foot tail s0_emit gnd npn13G2 Nx=1
XRs0_tail s0_emit gnd gnd rppd w=1u l=2.55u ; heavy side, the weight of the early input (about 71 : 29, set on the ring bench)
XQs1_p s_n a1_p s1_com gnd npn13G2 Nx=1
XQs1_n s_p a1_n s1_com gnd npn13G2 Nx=1
XQs1_diode s1_com s1_com s1_foot gnd npn13G2 Nx=1
XQs1_tail s1_foot tail s1_emit gnd npn13G2 Nx=1
XRs1_tail s1_emit gnd gnd rppd w=1u l=6.2u ; light side

* END INTERPOLATOR
XMe_load_p e_p load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 m=2
XMe_load_n e_n load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 m=2
XCe_p1 e_p vcc cap_cmim w=2.95u l=2.95u
XCe_p2 e_p vcc cap_cmim w=2.95u l=2.95u
XCe_n1 e_n vcc cap_cmim w=2.95u l=2.95u
XCe_n2 e_n vcc cap_cmim w=2.95u l=2.95u
XQe0_p e_n b0_p e0_com gnd npn13G2 Nx=1
XQe0_n e_p b0_n e0_com gnd npn13G2 Nx=1
XQe0_diode e0_com e0_com e0_foot gnd npn13G2 Nx=1
XQe0_tail e0_foot tail e0_emit gnd npn13G2 Nx=1
XRe0_tail e0_emit gnd gnd rppd w=1u l=2.55u
XQe1_p e_n b1_p e1_com gnd npn13G2 Nx=1
XQe1_n e_p b1_n e1_com gnd npn13G2 Nx=1
XQe1_diode e1_com e1_com e1_foot gnd npn13G2 Nx=1
XQe1_tail e1_foot tail e1_emit gnd npn13G2 Nx=1
XRe1_tail e1_emit gnd gnd rppd w=1u l=6.2u

* NOR LOADS
* Two tail units into half the cell's load resistance give the steering inputs a cell's swing. With two thirds of
* it, and half the follower current, the injection current's edges were slower and the ring's pattern 4.17 ps
* instead of 1.80 ps at typical. An input at vcc stands forward on its collector by the swing, as in a delay cell.
XMload_p node_p load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 m=2
XMload_n node_n load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 m=2

* NOR
* The pulse is on while s_n and e_p are both under the mid level. Any input above it takes the tail to node_p.
XQa node_p s_n com gnd npn13G2 Nx=1
XQb node_p e_p com gnd npn13G2 Nx=1
XQforce node_p force_base com gnd npn13G2 Nx=1
XQref node_n mid com gnd npn13G2 Nx=1
* The unused interpolator outputs carry the same base, with base tied to emitter so they never conduct.
XQa_dummy vcc s_p s_p gnd npn13G2 Nx=1
XQb_dummy vcc e_n e_n gnd npn13G2 Nx=1

* MID LEVEL
* The level where an interpolator's outputs cross, each carrying half its current: one interpolator load with one
* tail unit. The mean of the static outputs lies about 25 mV lower, because the triode load's resistance grows with
* its drop, and with that mean the NOR cut 17 ps from the pulse at typical.
XMmid mid load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6 m=2
XQmid mid vcc mid_com gnd npn13G2 Nx=1
XQmid_diode mid_com mid_com mid_foot gnd npn13G2 Nx=1
XQmid_tail mid_foot tail mid_emit gnd npn13G2 Nx=1
XRmid_tail mid_emit gnd gnd rppd w=1u l=3.6u
XCmid mid vcc cap_cmim w=10u l=10u

* CASCODE AND TAIL
* The cascode keeps the tail units' VCE near 0.8 V and its own under 1 V at the fast corner (BVCEO 1.4 V).
XQcas com cas_base tail_c gnd npn13G2 Nx=1
XQcas_bias vcc vcc cas_base gnd npn13G2 Nx=1
XRcas_bias cas_base gnd gnd rppd w=0.5u l=90u ; about 30 uA
XQtail1 tail_c tail emit1 gnd npn13G2 Nx=1
XRtail1 emit1 gnd gnd rppd w=1u l=3.6u
XQtail2 tail_c tail emit2 gnd npn13G2 Nx=1
XRtail2 emit2 gnd gnd rppd w=1u l=3.6u

* DISABLE
* en low lets force_base rise to vcc, above both inputs, so the whole tail stays on node_p (pulse off).
XRforce_top vcc force_base gnd rppd w=1u l=77u ; 20 kOhm, pulls force_base 1.0 V down with en high
XRforce_bottom force_base force_foot gnd rppd w=1u l=106u ; 27.5 kOhm, sets the 40:60 divider with the switch
XMforce force_foot en gnd gnd sg13_hv_nmos w=2u l=0.45u

* OUTPUT FOLLOWERS
XQout_p vcc node_p out_p gnd npn13G2 Nx=1
XRout_p out_p gnd gnd rppd w=1u l=60u ; about 110 uA: at 55 uA the followers added about 12 ps to each edge at typical
XQout_n vcc node_n out_n gnd npn13G2 Nx=1
XRout_n out_n gnd gnd rppd w=1u l=60u

.ends
