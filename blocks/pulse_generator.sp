.subckt pulse_generator r_p r_n en inj_p inj_n tail load son soff vcc vdd gnd

* THREE-CELL DELAY
X1 r_p r_n p1_p p1_n soff son tail load vcc gnd delay_cell
X2 p1_p p1_n p2_p p2_n soff son tail load vcc gnd delay_cell
X3 p2_p p2_n p3_p p3_n soff son tail load vcc gnd delay_cell
Xtd1 p1_p p1_n vcc gnd tap_dummy
Xtd2 p2_p p2_n vcc gnd tap_dummy

* GATE
* The delayed edge enters inverted, so the output is high for three cell delays after each rising reference edge.
Xgate r_p r_n p3_n p3_p en inj_p inj_n tail load vcc vdd gnd pulse_gate

* WIRE ESTIMATE
Cw1p p1_p gnd 5f
Cw1n p1_n gnd 5f
Cw2p p2_p gnd 5f
Cw2n p2_n gnd 5f
Cw3p p3_p gnd 5f
Cw3n p3_n gnd 5f
.ends pulse_generator
