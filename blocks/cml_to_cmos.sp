.subckt cml_to_cmos in_p in_n out vcc vdd gnd

* LEVEL SHIFT
* Two V_BE down puts the pair gates near 0.65 V, with every npn VCE under 1.3 V.
XQfollow_p vcc in_p mid_p gnd npn13G2 Nx=1
XQdiode_p mid_p mid_p shift_p gnd npn13G2 Nx=1
XRshift_p shift_p gnd gnd rppd w=1u l=40u ; about 60 uA at 0.65 V
XQfollow_n vcc in_n mid_n gnd npn13G2 Nx=1
XQdiode_n mid_n mid_n shift_n gnd npn13G2 Nx=1
XRshift_n shift_n gnd gnd rppd w=1u l=40u

* PMOS PAIR
XRtail vcc source gnd rppd w=1u l=16u ; about 200 uA with 0.85 V across
XMpair_p gate_p shift_p source source sg13_hv_pmos w=10u l=0.4u ng=2 ; bulk on source to keep the gate-source drop small
XMpair_n gate_n shift_n source source sg13_hv_pmos w=10u l=0.4u ng=2

* NMOS DIODES
XMdiode_p gate_p gate_p gnd gnd sg13_hv_nmos w=2u l=0.45u ; small, the gate nodes set most of the delay
XMdiode_n gate_n gate_n gnd gnd sg13_hv_nmos w=2u l=0.45u

* VDD OUTPUT STAGE
* The hv mirror devices take the vcc-domain gates, so only vdd nets reach the lv devices.
XMsink_p swing gate_p gnd gnd sg13_hv_nmos w=2u l=0.45u ; 1:1 mirror
XMsink_n mirror gate_n gnd gnd sg13_hv_nmos w=2u l=0.45u
XMmirror_in mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u
XMmirror_out swing mirror vdd vdd sg13_lv_pmos w=4u l=0.13u

* BUFFER
XMbuf1_p buf swing vdd vdd sg13_lv_pmos w=1u l=0.13u ; small first inverter to keep the swing node fast
XMbuf1_n buf swing gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMbuf2_p out buf vdd vdd sg13_lv_pmos w=2u l=0.13u ; drives a flip-flop clock pin or a TSPC stage
XMbuf2_n out buf gnd gnd sg13_lv_nmos w=1u l=0.13u

.ends
