.subckt ptat_bias iout icp vmid vlo vhi swref vcc vdd gnd
* PTAT currents, fixed thresholds and a PTAT swing below vcc
* The outputs fall off within 0.1 V of their supply like a pmos source in triode. An ideal current into an
* unloaded output (icp in the tuning deck) leaves a floating node, and ngspice's sparse solver crashes on it
* as soon as the deck carries a .nodeset or .ic.
Biout vcc iout I=10u*(temper+273.15)/300.15*tanh(v(vcc,iout)/0.1)
Bicp vdd icp I=10u*(temper+273.15)/300.15*tanh(v(vdd,icp)/0.1)
Vmid vmid gnd 0.6
Vlo vlo gnd 0.37
Vhi vhi gnd 0.83
Bsw swref gnd V=v(vcc,gnd)-0.3*(temper+273.15)/300.15
.ends
