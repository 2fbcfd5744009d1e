.subckt cml_divider in_p in_n out_p out_n bias vcc gnd

* UNIT CURRENT
* One kit tail unit reads the aux_line, so the twin follows the bias like the circuit.
Vunit vcc unitc 0
XQu unitc bias unite gnd npn13G2 Nx=1
XRu unite gnd gnd rppd w=1u l=3.6u

* INPUT LOAD
Cinp in_p gnd 2f
Cinn in_n gnd 2f

* DIVIDER
* The output moves 35 ps after a falling crossing of in_p, as in the circuit at 27 C. The bridges,
* the divider delay, the output ramp and the load RC add up to that.
Bclock clock gnd V = v(in_n)-v(in_p)
Aclock [clock] [dclock] clock_bridge
Adivide dclock dout divide_by_4
Aout [dout] [aout] out_bridge
.model clock_bridge adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model divide_by_4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=4.5p fall_delay=4.5p)
.model out_bridge dac_bridge(out_low=-1 out_high=1 t_rise=30p t_fall=30p)

* OUTPUT AND SUPPLY
* Output current of two units in 625 Ohm loads, nine more units for the rest of the divider.
Rop vcc out_p 625
Ron vcc out_n 625
Cop out_p gnd 15f
Con out_n gnd 15f
Bop out_p gnd I = i(Vunit)*(1-v(aout))
Bon out_n gnd I = i(Vunit)*(1+v(aout))
Brest vcc gnd I = 9*i(Vunit)
.ends cml_divider
