.subckt ptat_bias iout icp vmid vlo vhi swref vcc vdd gnd
* PTAT currents, fixed thresholds and a PTAT swing below vcc
Biout vcc iout I=10u*(temper+273.15)/300.15
Bicp vdd icp I=10u*(temper+273.15)/300.15
Vmid vmid gnd 0.6
Vlo vlo gnd 0.37
Vhi vhi gnd 0.83
Bsw swref gnd V=v(vcc,gnd)-0.3*(temper+273.15)/300.15
.ends
