.subckt pulse_gate a0_p a0_n a1_p a1_n b0_p b0_n b1_p b1_n en out_p out_n tail load vcc vdd gnd

* TAIL UNITS
* Seven, as the circuit's two interpolators, mid level and NOR take from the line.
Vunit vcc unit_collector 0
XQunit unit_collector tail unit_emit gnd npn13G2 Nx=1 m=7
XRunit unit_emit gnd gnd rppd w=1u l=3.6u m=7

* FOLLOWER AND SHIFT CURRENTS
Bfollowers vcc gnd I = 0.34m

* INPUT LOAD
Ca0_p a0_p gnd 5f
Ca0_n a0_n gnd 5f
Ca1_p a1_p gnd 5f
Ca1_n a1_n gnd 5f
Cb0_p b0_p gnd 5f
Cb0_n b0_n gnd 5f
Cb1_p b1_p gnd 5f
Cb1_n b1_n gnd 5f

* GATE
* On from the start pair's rising edge to the end pair's, whose interpolated edge lies between b0 and b1.
Ba a_raw gnd V = (v(a0_p)-v(a0_n)+v(a1_p)-v(a1_n))/2
Ra a_raw a_slow 1k
Ca a_slow gnd 15f
Bb b_raw gnd V = -(v(b0_p)-v(b0_n)+v(b1_p)-v(b1_n))/2
Rb b_raw b_slow 1k
Cb b_slow gnd 15f
Band gate gnd V = 0.25*(1+tanh(v(a_slow)/0.03))*(1+tanh(v(b_slow)/0.03))*0.5*(1+tanh((v(en)-0.6)/0.02))

* OUTPUT
* One V_BE (0.79 V) below the CML levels with a PTAT swing.
Bout_p drive_p gnd V = v(vcc)-0.79-0.3*(temper+273.15)/300.15*(1-v(gate))
Bout_n drive_n gnd V = v(vcc)-0.79-0.3*(temper+273.15)/300.15*v(gate)
Rout_p drive_p out_p 300
Rout_n drive_n out_n 300
Cout_p out_p gnd 10f
Cout_n out_n gnd 10f
.ends pulse_gate
