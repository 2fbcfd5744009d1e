.subckt tap_dummy in_p in_n vcc gnd
Cin_p in_p gnd 4f
Cin_n in_n gnd 4f
.ends tap_dummy
