.subckt output_buffer in_p in_n out_p out_n bias vcc gnd

* UNIT CURRENT
* One kit tail unit reads the aux_line, so the twin follows the bias like the circuit.
Vunit vcc unitc 0
XQu unitc bias unite gnd npn13G2 Nx=1
XRu unite gnd gnd rppd w=1u l=3.6u

* INPUT LOAD
Cinp in_p gnd 3f
Cinn in_n gnd 3f

* STAGE 1
Blimit limit gnd V = tanh((v(in_p)-v(in_n))/0.05)
Rstage limit mid 1k
Cstage mid gnd 10f
Bstage vcc gnd I = 2*i(Vunit)

* STAGE 2
R2p vcc out_p 100
R2n vcc out_n 100
C2p out_p gnd 40f
C2n out_n gnd 40f
B2p out_p gnd I = 10*i(Vunit)*(1-v(mid))
B2n out_n gnd I = 10*i(Vunit)*(1+v(mid))
.ends output_buffer
