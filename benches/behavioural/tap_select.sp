.subckt tap_select a_p a_n b_p b_n sel out_p out_n tail load vcc vdd gnd

* UNIT CURRENT
* One kit tail unit reads the tail line, so the supply current follows it like the circuit.
Vunit vcc unit_collector 0
XQunit unit_collector tail unit_emit gnd npn13G2 Nx=1
XRunit unit_emit gnd gnd rppd w=1u l=3.6u

* INPUT LOAD
Ca_p a_p gnd 4f
Ca_n a_n gnd 4f
Cb_p b_p gnd 4f
Cb_n b_n gnd 4f

* SELECT
Bselect select gnd V = 0.5*(1+tanh((v(sel)-0.6)/0.02))
Bdiff diff gnd V = v(select)*(v(b_p)-v(b_n))+(1-v(select))*(v(a_p)-v(a_n))

* OUTPUT
* PTAT swing of 0.3 V at 27 C behind 2 kOhm. The node capacitance gives about 17 ps.
Bout_p drive_p gnd V = v(vcc)-0.3*(temper+273.15)/300.15*0.5*(1-tanh(v(diff)/0.05))
Bout_n drive_n gnd V = v(vcc)-0.3*(temper+273.15)/300.15*0.5*(1+tanh(v(diff)/0.05))
Rout_p drive_p out_p 2k
Rout_n drive_n out_n 2k
Cout_p out_p gnd 6f
Cout_n out_n gnd 6f
.ends tap_select
