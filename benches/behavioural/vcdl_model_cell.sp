.subckt vcdl_model_cell in_p in_n out_p out_n unit swing vcc gnd cnode=30f cin=8f
* unit is the tail current at 1 V per mA, swing the replica's swing. Both are clamped, so that a wild Newton
* iterate of the operating point cannot drive the cell.

* INPUT LOAD
Cin_p in_p gnd {cin}
Cin_n in_n gnd {cin}

* PAIR
Bpull_n out_n gnd i = min(max(v(unit), 1e-3), 1) * 1e-3 * 0.5 * (1 + tanh((v(in_p) - v(in_n)) / (2 * 8.617e-5 * (temper + 273.15))))
Bpull_p out_p gnd i = min(max(v(unit), 1e-3), 1) * 1e-3 * 0.5 * (1 - tanh((v(in_p) - v(in_n)) / (2 * 8.617e-5 * (temper + 273.15))))

* LOADS
* The replica holds the swing whatever the current, so the load is swing/current.
Bload_n vcc out_n i = v(vcc, out_n) * min(max(v(unit), 1e-3), 1) * 1e-3 / min(max(v(swing), 0.05), 1)
Bload_p vcc out_p i = v(vcc, out_p) * min(max(v(unit), 1e-3), 1) * 1e-3 / min(max(v(swing), 0.05), 1)
Cnode_n out_n vcc {cnode}
Cnode_p out_p vcc {cnode}
.ends vcdl_model_cell
