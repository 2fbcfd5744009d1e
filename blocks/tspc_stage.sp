.subckt tspc_stage clk q q_n vdd gnd
* INPUT LATCH
* stacked pmos sized 2x so the latch settles within half a 1 GHz period at the slow corner
Xp1 n1 q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xp2 a clk n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xn1 a q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1

* PRECHARGE STAGE
Xp3 b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xn2 b a n2 gnd sg13_lv_nmos w=1u l=0.13u ng=1
Xn3 n2 clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT LATCH
Xp4 q b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xn4 q clk n3 gnd sg13_lv_nmos w=1u l=0.13u ng=1
Xn5 n3 b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT INVERTER
* drives the next stage clock, four gates of about 1 um each plus wire
Xp5 q_n q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xn6 q_n q gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends
