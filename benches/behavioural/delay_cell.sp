.subckt delay_cell in_p in_n out_p out_n inj_p inj_n tail load vcc gnd
.param share=0.5 vt=0.0257 cnode=27f cslow=8f rslow=4k

* TAIL AND STEERING
* Tail law fitted to the tail unit between 0.85 and 1.05 V.
Btail itail gnd v = max((v(tail, gnd) - 0.776) / 1150, 1u)
Bsteer inject gnd v = share * v(itail) * 0.5 * (1 + tanh((v(inj_p) - v(inj_n)) / (2 * vt)))

* PAIR AND INJECTION
Bpull_n out_n gnd i = (v(itail) - v(inject)) * 0.5 * (1 + tanh((v(in_p) - v(in_n)) / (2 * vt))) + v(inject)
Bpull_p out_p gnd i = (v(itail) - v(inject)) * 0.5 * (1 - tanh((v(in_p) - v(in_n)) / (2 * vt)))

* LOADS
* The behavioural replica puts the swing itself on load, so R = Vsw / I here.
Bload_p vcc out_p i = v(vcc, out_p) * v(itail) / max(v(load, gnd), 0.05)
Bload_n vcc out_n i = v(vcc, out_n) * v(itail) / max(v(load, gnd), 0.05)
Cnode_p out_p vcc {cnode}
Cnode_n out_n vcc {cnode}

* SLOW PART OF THE NODE
* Part of the node capacitance sits behind a resistor, so the three-stage ring runs fast against the chain
* delay as in the circuit (one lumped capacitance gives a ring/chain ratio of 0.74). At 100 uA this gives
* 84 ps and 3.30 GHz against the circuit's 83.5 ps and 3.13 GHz. The ratio (0.60 against 0.64) is set
* low on purpose, so the behavioural loop keeps some trim at the top of the range with k_ring=0.63.
Rslow_p out_p slow_p {rslow}
Cslow_p slow_p vcc {cslow}
Rslow_n out_n slow_n {rslow}
Cslow_n slow_n vcc {cslow}
.ends delay_cell
