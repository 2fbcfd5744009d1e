.subckt replica_bias tail feed load son soff swref vcc gnd

* SWING ON THE LOAD LINE
* Pairs only with the behavioural delay cell, which reads the swing in volts from load.
Bload load_drive gnd v = v(vcc, swref)
Rload load_drive load 1k

* STEERING LEVELS
Bson son_drive gnd v = v(vcc) - 0.85
Rson son_drive son 1k
Bsoff soff_drive gnd v = v(vcc) - 1.15
Rsoff soff_drive soff 1k

* SUPPLY CURRENT
* The feed current of the DAC takes its path here.
Rfeed vcc feed 1k
Itail_replica vcc gnd 200u
Iamplifier vcc gnd 120u
.ends replica_bias
