.subckt loop_filter vctrl gnd
Cfilter vctrl gnd 2p
.ends
