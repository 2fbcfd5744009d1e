.subckt loop_filter vctrl gnd
* 36.46 um square: 1.5 fF/um2 area plus 40 aF/um edge gives 2.00 pF
Xcap vctrl gnd cap_cmim w=36.46u l=36.46u
.ends
