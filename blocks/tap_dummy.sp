.subckt tap_dummy in_p in_n vcc gnd

* Copy of one tap_select input pair with its tail switched off. The collectors sit on vcc
* instead of the selector outputs, which only moves their reverse bias.
XQin_p vcc in_p com gnd npn13G2 Nx=1 ; same device as the selector input
XQin_n vcc in_n com gnd npn13G2 Nx=1
XQdiode com com foot gnd npn13G2 Nx=1 ; same stack as the selector, unbiased
XQtail foot gnd gnd gnd npn13G2 Nx=1

.ends
