.subckt output_buffer in_p in_n out_p out_n bias vcc gnd

* STAGE 1
* The common resistor lowers stage 1 by 0.1 V, which splits the forward collector-base bias evenly
* between the pairs: 0.1 V plus 0.2 V in stage 1, 0.4 V less 0.1 V in stage 2 (all PTAT, 0.4 V at 125 C).
XR1c vcc top1 gnd rppd w=6u l=3.6u         ; 166 Ohm, 0.1 V at 0.6 mA
XR1p top1 mid_p gnd rppd w=2u l=2.3u       ; 330 Ohm, 0.2 V swing
XR1n top1 mid_n gnd rppd w=2u l=2.3u
XQ1p mid_n in_p emit1 gnd npn13G2 Nx=1     ; ring node load equals a delay cell input
XQ1n mid_p in_n emit1 gnd npn13G2 Nx=1
XR1h emit1 tail1 gnd rppd w=2u l=4.9u      ; 670 Ohm, keeps the tail VCE under 1.4 V
XQ1t tail1 bias tail1e gnd npn13G2 Nx=1 m=3  ; 3 units, 0.6 mA
XR1t tail1e gnd gnd rppd w=1u l=3.6u m=3

* STAGE 2
XR2p vcc out_p gnd rppd w=10u l=3.6u       ; 100 Ohm, 0.4 V swing, 25 ps into 200 fF
XR2n vcc out_n gnd rppd w=10u l=3.6u
XQ2p out_n mid_p emit2 gnd npn13G2 Nx=4    ; 1 mA per emitter when switched
XQ2n out_p mid_n emit2 gnd npn13G2 Nx=4
XR2h emit2 tail2 gnd rppd w=10u l=2.4u     ; 68 Ohm, 0.27 V of tail headroom
XQ2t tail2 bias tail2e gnd npn13G2 Nx=1 m=20  ; 20 units, 4 mA
XR2t tail2e gnd gnd rppd w=1u l=3.6u m=20

.ends output_buffer
