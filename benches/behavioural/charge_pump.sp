.subckt charge_pump up dn en vctrl vmid ibias vdd gnd
* about 0.3 V at the 10 uA reference, like the nmos diode
Rbias ibias gnd 30k

* PUMP
* the transistor pump gives 10.8 times the reference at vctrl 0.6 V
Bpump gnd vctrl i=10.8*v(ibias)/30k*0.5*(1+tanh((v(en)-0.6)/0.02))
+ *(0.5*(1+tanh((v(up)-0.6)/0.02))-0.5*(1+tanh((v(dn)-0.6)/0.02)))

* PRESET
Ebuffer vmid_buffered gnd vmid gnd 1
Spreset vmid_buffered vctrl gnd en preset_switch
.model preset_switch sw(vt=-0.6 vh=0.01 ron=2k roff=1e12)
.ends
