.subckt pulse_gate a_p a_n b_p b_n en out_p out_n tail load vcc vdd gnd

* UNIT CURRENT
Vunit vcc unit_collector 0
XQunit unit_collector tail unit_emit gnd npn13G2 Nx=1
XRunit unit_emit gnd gnd rppd w=1u l=3.6u

* FOLLOWER AND SHIFT CURRENTS
Bfollowers vcc gnd I = 0.34m

* INPUT LOAD
Ca_p a_p gnd 5f
Ca_n a_n gnd 5f
Cb_p b_p gnd 3f
Cb_n b_n gnd 3f

* GATE
* The b path is slower by about 6 ps, as in the circuit.
Ba a_raw gnd V = v(a_p)-v(a_n)
Ra a_raw a_slow 1k
Ca a_slow gnd 15f
Bb b_raw gnd V = v(b_p)-v(b_n)
Rb b_raw b_slow 1k
Cb b_slow gnd 24f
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
