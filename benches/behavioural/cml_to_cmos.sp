.subckt cml_to_cmos in_p in_n out vcc vdd gnd

* SUPPLY CURRENT
Bvcc vcc gnd I = 320u
Bvdd vdd gnd I = 140u

* INPUT LOAD
Cin_p in_p gnd 3f
Cin_n in_n gnd 3f

* DELAY
* An ideal line gives the circuit's 300 ps at typical.
Bdiff diff gnd V = v(in_p)-v(in_n)
Tdelay diff gnd late gnd Z0=50 TD=290p
Rterm late gnd 50

* OUTPUT
Bout drive gnd V = v(vdd)*0.5*(1+tanh(v(late)/0.01))
Rout drive out 500
Cout out gnd 10f
.ends cml_to_cmos
