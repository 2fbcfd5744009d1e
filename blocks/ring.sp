.subckt ring inj_p inj_n n0_p n0_n n1_p n1_n n2_p n2_n tail load son soff vcc gnd

* STAGES
* The crossed feedback into stage 0 makes the odd inversion. Only stage 0 takes the injection pulse.
X0 n2_n n2_p n0_p n0_n inj_p inj_n tail load vcc gnd delay_cell
X1 n0_p n0_n n1_p n1_n soff son tail load vcc gnd delay_cell
X2 n1_p n1_n n2_p n2_n soff son tail load vcc gnd delay_cell

* WIRE ESTIMATE
Cw0p n0_p gnd 5f
Cw0n n0_n gnd 5f
Cw1p n1_p gnd 5f
Cw1n n1_n gnd 5f
Cw2p n2_p gnd 5f
Cw2n n2_n gnd 5f
.ends ring
