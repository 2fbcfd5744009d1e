.subckt delay_cell in_p in_n out_p out_n inj_p inj_n tail load vcc gnd
.param share=0.5 vt=0.0257 cnode=37f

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
.ends delay_cell
