.subckt replica_bias tail load son soff swref vcc gnd

* REPLICA HALF CELL
XMload replica load vcc vcc sg13_hv_pmos w=6u l=0.4u ng=2
XQsig replica vcc emit gnd npn13G2 Nx=1
XQsteer_inj emit soff common gnd npn13G2 Nx=1
XQsteer_sig emit soff common gnd npn13G2 Nx=1
XQsteer_n emit son common gnd npn13G2 Nx=1 m=2
XQtail common tail degen gnd npn13G2 Nx=1
XRdegen degen gnd gnd rppd w=1u l=3.6u

* STEERING LEVELS
* One V_BE below vcc with 30 uA; the divider sets soff 0.3 V under son.
XQfollow vcc vcc son gnd npn13G2 Nx=1
XRstep son soff gnd rppd w=0.5u l=19u
XRlow soff gnd gnd rppd w=0.5u l=90u

* LOCAL BIAS
* About 10 uA from a diode pair and a resistor, so the amplifier starts with the supply.
XMref_p ref_p ref_p vcc vcc sg13_hv_pmos w=2u l=1u
XRref ref_p ref_n gnd rppd w=0.5u l=150u
XMref_n ref_n ref_n gnd gnd sg13_hv_nmos w=2u l=2u

* LEVEL SHIFT
* The inputs sit 0.3 V under vcc, too high for an NMOS pair to keep its mirror in saturation.
XQshift_fb vcc replica fb gnd npn13G2 Nx=1
XQshift_ref vcc swref ref gnd npn13G2 Nx=1
XMshift_fb fb ref_n gnd gnd sg13_hv_nmos w=2u l=2u
XMshift_ref ref ref_n gnd gnd sg13_hv_nmos w=2u l=2u

* FIRST STAGE
XMin_ref mirror ref source gnd sg13_hv_nmos w=4u l=1u
XMin_fb first fb source gnd sg13_hv_nmos w=4u l=1u
XMtail source ref_n gnd gnd sg13_hv_nmos w=2u l=2u m=4
XMmirror_d mirror mirror vcc vcc sg13_hv_pmos w=4u l=1u m=2
XMmirror first mirror vcc vcc sg13_hv_pmos w=4u l=1u m=2

* OUTPUT STAGE
* Eight times the mirror's current at the mirror's current density, so the first stage has no systematic offset.
* The output carries 16 units to keep its pole above the loop's crossing with the VCDL's 90 load gates. With 4 units
* the load gate took 18 ns, with 23 % overshoot, to follow a vctrl step, and the DLL saw that as a pole at 9 MHz.
XMout load first vcc vcc sg13_hv_pmos w=4u l=1u m=16
XMsink load ref_n gnd gnd sg13_hv_nmos w=2u l=2u m=16

* COMPENSATION
XCc comp first cap_cmim w=12u l=12u
XRz load comp gnd rppd w=0.5u l=20u
.ends replica_bias
