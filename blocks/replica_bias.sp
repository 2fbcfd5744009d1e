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
* A diode pair and a resistor, so the level shift starts with the supply.
XMref_p ref_p ref_p vcc vcc sg13_hv_pmos w=2u l=1u
XRref ref_p ref_n gnd rppd w=0.5u l=40u
XMref_n ref_n ref_n gnd gnd sg13_hv_nmos w=2u l=2u

* LEVEL SHIFT
* The inputs sit 0.3 V under vcc, too high for an NMOS pair to keep its mirror in saturation.
XQshift_fb vcc replica fb gnd npn13G2 Nx=1
XQshift_ref vcc swref ref gnd npn13G2 Nx=1
XMshift_fb fb ref_n gnd gnd sg13_hv_nmos w=2u l=2u
XMshift_ref ref ref_n gnd gnd sg13_hv_nmos w=2u l=2u

* AMPLIFIER BIAS
* A tail unit on the line sets the amplifier's current, so the pair's gm rises with the line current while the
* load's gain from gate to swing falls. Mfloor keeps the amplifier biased while the line carries no current, as at
* the first Newton iterate. Without it the load gate floats there and the VCDL decks reach no operating point.
XQcopy copy tail copy_e gnd npn13G2 Nx=1
XRcopy copy_e gnd gnd rppd w=1u l=3.6u
XMcopy copy copy vcc vcc sg13_hv_pmos w=4u l=0.4u m=4
XMturn bias copy vcc vcc sg13_hv_pmos w=4u l=0.4u m=2
XMbias bias bias gnd gnd sg13_hv_nmos w=8u l=1u m=4
XMfloor bias ref_p vcc vcc sg13_hv_pmos w=0.5u l=1u

* FIRST STAGE
* A wide NMOS pair runs near weak inversion, so its gm follows the line current. An npn pair here left some VCDL
* and ring decks without an operating point, because its collector sits near its base at the slow corner and the
* Newton iterates ran it into saturation.
XMin_ref mirror ref source gnd sg13_hv_nmos w=40u l=0.5u
XMin_fb first fb source gnd sg13_hv_nmos w=40u l=0.5u
XMtail source bias gnd gnd sg13_hv_nmos w=8u l=1u m=4
XMmirror_d mirror mirror vcc vcc sg13_hv_pmos w=4u l=0.4u
XMmirror first mirror vcc vcc sg13_hv_pmos w=4u l=0.4u

* OUTPUT STAGE
* Sixteen times a mirror half at the mirror's current density, and the sink the same current, so the first stage
* has no systematic offset at any band.
XMout load first vcc vcc sg13_hv_pmos w=4u l=0.4u m=16
XMsink load bias gnd gnd sg13_hv_nmos w=8u l=1u m=32

* COMPENSATION
* The ring's replica at band 0 and vctrl 0.35 V is the hard case: its gain from gate to swing is highest there and
* the replica node's own pole is lowest. A longer Rz raised every crossing and took the margin there below zero,
* and a capacitor on the load node took it lower too.
XCc comp first cap_cmim w=28u l=28u
XRz load comp gnd rppd w=0.5u l=2u
.ends replica_bias
