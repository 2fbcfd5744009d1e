.subckt replica_bias tail feed load son soff swref vcc gnd

* REPLICA HALF CELL
* Two cells' loads on twice the unit current, which tail_dac sinks at feed, so no tail unit of its own sets the
* swing. The loads are six separate instances, as in two halves of the cell, to average the kit's per-instance draws.
XMload1 replica load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XMload2 replica load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XMload3 replica load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XMload4 replica load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XMload5 replica load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XMload6 replica load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XQsig replica vcc feed gnd npn13G2 Nx=1 m=2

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
* Eight separate followers a side, since the kit draws a 10 % emitter area for each npn13G2 instance whatever m.
XQshift_fb1 vcc replica fb gnd npn13G2 Nx=1
XQshift_fb2 vcc replica fb gnd npn13G2 Nx=1
XQshift_fb3 vcc replica fb gnd npn13G2 Nx=1
XQshift_fb4 vcc replica fb gnd npn13G2 Nx=1
XQshift_fb5 vcc replica fb gnd npn13G2 Nx=1
XQshift_fb6 vcc replica fb gnd npn13G2 Nx=1
XQshift_fb7 vcc replica fb gnd npn13G2 Nx=1
XQshift_fb8 vcc replica fb gnd npn13G2 Nx=1
XQshift_ref1 vcc swref ref gnd npn13G2 Nx=1
XQshift_ref2 vcc swref ref gnd npn13G2 Nx=1
XQshift_ref3 vcc swref ref gnd npn13G2 Nx=1
XQshift_ref4 vcc swref ref gnd npn13G2 Nx=1
XQshift_ref5 vcc swref ref gnd npn13G2 Nx=1
XQshift_ref6 vcc swref ref gnd npn13G2 Nx=1
XQshift_ref7 vcc swref ref gnd npn13G2 Nx=1
XQshift_ref8 vcc swref ref gnd npn13G2 Nx=1
XMshift_fb fb ref_n gnd gnd sg13_hv_nmos w=2u l=2u m=4   ; m=4 averages the threshold draw of the sinks
XMshift_ref ref ref_n gnd gnd sg13_hv_nmos w=2u l=2u m=4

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
* Four separate instances a side, for a quarter of the offset's variance, made the ring replica's loop oscillate at
* the slow corner, band 0, vctrl 0.35 V and trim 0.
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
