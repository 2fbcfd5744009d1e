.subckt pulse_generator r_p r_n en inj_p inj_n tail load son soff vcc vdd gnd

* START
* Two copies of one cell from receiver 2, so both start inputs of the gate carry the same edge.
X0 r_p r_n c0_p c0_n soff son tail load vcc gnd delay_cell
X0c r_p r_n d0_p d0_n soff son tail load vcc gnd delay_cell
Xd1 d0_p d0_n d1_p d1_n soff son tail load vcc gnd delay_cell ; next-cell load of the copy

* END
X1 c0_p c0_n c1_p c1_n soff son tail load vcc gnd delay_cell
X2 c1_p c1_n c2_p c2_n soff son tail load vcc gnd delay_cell
X3 c2_p c2_n c3_p c3_n soff son tail load vcc gnd delay_cell
X4 c3_p c3_n c4_p c4_n soff son tail load vcc gnd delay_cell ; next-cell load of the last cell
Xtd1 c1_p c1_n vcc gnd tap_dummy

* GATE
* Every cell output above carries the next cell, one tap input (a gate input or a tap dummy) and the wire estimate,
* as a VCDL cell does, so the pulse width follows the locked VCDL's cell delay.
Xgate c0_p c0_n d0_p d0_n c2_p c2_n c3_p c3_n en inj_p inj_n tail load vcc vdd gnd pulse_gate

* WIRE ESTIMATE
Cw0p c0_p gnd 5f
Cw0n c0_n gnd 5f
Cwd0p d0_p gnd 5f
Cwd0n d0_n gnd 5f
Cw1p c1_p gnd 5f
Cw1n c1_n gnd 5f
Cw2p c2_p gnd 5f
Cw2n c2_n gnd 5f
Cw3p c3_p gnd 5f
Cw3n c3_n gnd 5f
Cw4p c4_p gnd 5f
Cw4n c4_n gnd 5f
Cwd1p d1_p gnd 5f
Cwd1n d1_n gnd 5f
.ends pulse_generator
