.subckt tail_dac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iin tail_line ring_line aux_line tail_feed ring_feed vcc vdd gnd k_ring=0.63 trim_step=0.0032

* INPUT CURRENT AND CODES
Vin iin gnd 0.9
Bband band gnd V=(v(band0,gnd)>0.6)+2*(v(band1,gnd)>0.6)+4*(v(band2,gnd)>0.6)+8*(v(band3,gnd)>0.6)
Btrim trim gnd V=(v(trim0,gnd)>0.6)+2*(v(trim1,gnd)>0.6)+4*(v(trim2,gnd)>0.6)+8*(v(trim3,gnd)>0.6)+16*(v(trim4,gnd)>0.6)

* LINE CURRENTS INTO DIODE-CONNECTED KIT TAIL UNITS
* The kit unit keeps the line voltage right at every corner and temperature.
Bt vcc ct I=i(vin)*(10+v(band))*(1+0.6*(v(vctrl,gnd)-0.6))
Br vcc cr I=i(vin)*(10+v(band))*(1+0.6*(v(vctrl,gnd)-0.6))*k_ring*(1+trim_step*(v(trim)-16))
Ba vcc ca I=20*i(vin)
XQt ct ct et gnd npn13G2 Nx=1
XRt et gnd gnd rppd w=1u l=3.6u
XQr cr cr er gnd npn13G2 Nx=1
XRr er gnd gnd rppd w=1u l=3.6u
XQa ca ca ea gnd npn13G2 Nx=1
XRa ea gnd gnd rppd w=1u l=3.6u

* IDEAL LINE BUFFERS
Et tail_line gnd ct gnd 1
Er ring_line gnd cr gnd 1
Ea aux_line gnd ca gnd 1

* REPLICA FEEDS, TWO UNITS EACH
XQtf1 tail_feed tail_line etf1 gnd npn13G2 Nx=1
XRtf1 etf1 gnd gnd rppd w=1u l=3.6u
XQtf2 tail_feed tail_line etf2 gnd npn13G2 Nx=1
XRtf2 etf2 gnd gnd rppd w=1u l=3.6u
XQrf1 ring_feed ring_line erf1 gnd npn13G2 Nx=1
XRrf1 erf1 gnd gnd rppd w=1u l=3.6u
XQrf2 ring_feed ring_line erf2 gnd npn13G2 Nx=1
XRrf2 erf2 gnd gnd rppd w=1u l=3.6u
.ends
