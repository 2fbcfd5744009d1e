.subckt delay_cell in_p in_n out_p out_n inj_p inj_n tail load vcc gnd
.param share=0.5

* LOADS
* Triode at the replica's gate voltage. Three separate instances a side average the kit's per-instance length draw,
* and 9 um keeps the gate above ground at the slow corner's top band.
XMload_p1 out_p load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XMload_p2 out_p load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XMload_p3 out_p load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XMload_n1 out_n load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XMload_n2 out_n load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2
XMload_n3 out_n load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2

* DELAY TRIM
* Sets 55.6 ps near 160 uA at typical with the next cell, a tap input and 5 fF of wire on each output. It gives back
* the drain capacitance that the 9 um loads added.
XCdelay_p out_p vcc cap_cmim w=2.95u l=2.95u
XCdelay_n out_n vcc cap_cmim w=2.95u l=2.95u

* SIGNAL PAIR
* Nx=1, the smallest emitter, runs at a tenth of peak-fT current but keeps the input load low.
XQsig_p out_n in_p emit gnd npn13G2 Nx=1
XQsig_n out_p in_n emit gnd npn13G2 Nx=1

* INJECTION PAIR
* The active half has its base at vcc and pulls on out_n. The idle half sits on out_p with base and emitter at vcc,
* so out_p sees the same collector-base junction to vcc as out_n whatever the inject node does. With its base and
* emitter on the floating inject node, out_p's load followed that node, which each pulse pulls down by 0.3 V: the
* injected ring then ran 0.3 % slower between pulses than free-running (design notes, Injection pattern). Both
* halves now have the collector-base junction forward by the swing, at most 0.40 V at 125 C.
XQinj_on out_n vcc inject gnd npn13G2 Nx=1
XQinj_off out_p vcc vcc gnd npn13G2 Nx=1

* STEERING
* inj_p and inj_n are complementary, so one side always conducts. The inj_p side splits share:(1-share) between
* the injection pair and the signal pair, and the inj_n side has the same total area to keep the common emitter still.
* The m values must be whole numbers for layout (share=0.5 gives 1, 1 and 2).
XQsteer_inj inject inj_p common gnd npn13G2 Nx=1 m={2*share}
XQsteer_sig emit inj_p common gnd npn13G2 Nx=1 m={2*(1-share)}
XQsteer_n emit inj_n common gnd npn13G2 Nx=1 m=2

* TAIL UNIT
XQtail common tail degen gnd npn13G2 Nx=1
XRdegen degen gnd gnd rppd w=1u l=3.6u
.ends delay_cell
