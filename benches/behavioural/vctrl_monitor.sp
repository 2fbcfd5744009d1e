.subckt vctrl_monitor vctrl vhi vlo high low vdd gnd
* Smooth comparators, no hysteresis
Bhigh high gnd V=v(vdd,gnd)*0.5*(1+tanh((v(vctrl,gnd)-v(vhi,gnd))/2m))
Blow low gnd V=v(vdd,gnd)*0.5*(1+tanh((v(vlo,gnd)-v(vctrl,gnd))/2m))
.ends
