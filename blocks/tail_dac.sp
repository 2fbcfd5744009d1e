.subckt tail_dac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iin tail_line ring_line aux_line
+ tail_feed ring_feed vcc vdd gnd k_ring=0.683 trim_step=0.0037

* INPUT MIRROR
XMin iin iin gnd gnd sg13_hv_nmos w=16u l=4u
XMnb pb iin gnd gnd sg13_hv_nmos w=16u l=4u
XMpb pb pb vcc vcc sg13_hv_pmos w=20u l=4u

* 0.6 V REFERENCE
* Small copy of the bandgap in ptat_bias, divided down to the centre of vctrl and to 0.3 V.
XMpr vr pb vcc vcc sg13_hv_pmos w=20u l=4u m=2
XRr vr xr gnd rppd w=1u l=62u
XQr xr xr gnd gnd npn13G2 Nx=1 m=2
XRv1 vr v0 gnd rppd w=1u l=288.4u
XRv2 v0 v1 gnd rppd w=1u l=240.35u
XRv3 v1 gnd gnd rppd w=1u l=240.35u
XCv0 v0 gnd cap_cmim w=60u l=60u                ; v0 filter, raised with the feed resistor; its own effect not run apart

* ZERO-TC CURRENT
* A copy of the vctrl pair with v0 and v1 on its gates gives Iz = 2 (v0 - v1)/(Rq + 2/gm) as the difference of its
* drain currents. Mirrors take the difference, because an amplifier holding v0 across a resistor kept the operating
* point of the tuning decks from converging.
XMqt1 qa pb vcc vcc sg13_hv_pmos w=20u l=4u m=4
XMqt2 qb pb vcc vcc sg13_hv_pmos w=20u l=4u m=4
XRq qa qb gnd rppd w=0.5u l=14.8u
XMq1 qz v1 qa qa sg13_hv_pmos w=80u l=0.5u
XMq2 qn v0 qb qb sg13_hv_pmos w=80u l=0.5u
XMqn qn qn gnd gnd sg13_hv_nmos w=8u l=2u
XMqm qz qn gnd gnd sg13_hv_nmos w=8u l=2u
XMqz qz qz gnd gnd sg13_hv_nmos w=8u l=2u
XMzo zp qz gnd gnd sg13_hv_nmos w=8u l=2u
XMzp zp zp vcc vcc sg13_hv_pmos w=40u l=1u

* VCTRL TO CURRENT
* The drains carry Iz -+ (vctrl - v0)/(Rd + 2/gm). Rd and Rq are the same rppd, so the fine slope depends on their
* ratio and on v0 - v1, not on I_u.
XMs1 sa zp vcc vcc sg13_hv_pmos w=40u l=1u
XMs2 sb zp vcc vcc sg13_hv_pmos w=40u l=1u
XRd sa sb gnd rppd w=0.5u l=55u
XMa da vctrl sa sa sg13_hv_pmos w=80u l=0.5u   ; gate only, vctrl sees no DC load
XMb db v0 sb sb sg13_hv_pmos w=80u l=0.5u

* GAIN CELL
* The diodes hung from vcc take the two drain currents and the output pair on 2 I_u splits in their ratio, so po
* carries I_u (1 + (vctrl - v0)/(Iz (Rd + 2/gm))) at any temperature.
XMda da da gnd gnd sg13_hv_nmos w=16u l=1u
XMdb db db gnd gnd sg13_hv_nmos w=16u l=1u
XMga ga da gnd gnd sg13_hv_nmos w=16u l=1u
XMgb gb db gnd gnd sg13_hv_nmos w=16u l=1u
XQga vcc vcc ga gnd npn13G2 Nx=1
XQgb vcc vcc gb gnd npn13G2 Nx=1
XQo po ga ge gnd npn13G2 Nx=1
XQx px gb ge gnd npn13G2 Nx=1
XMge ge iin gnd gnd sg13_hv_nmos w=16u l=4u m=2
XMpo po po vcc vcc sg13_hv_pmos w=4u l=0.5u
XMpx px px vcc vcc sg13_hv_pmos w=4u l=0.5u
XMpn nu po vcc vcc sg13_hv_pmos w=3.69u l=0.5u m=4

* BAND DAC
* Every unit has its own series switch, and the diode an always-on one, so Ron scales with the unit.
* Channels from here to the line drivers are short and carry 40 to 300 uA, so that every pole of the vctrl path
* stays above 100 MHz. Long mirrors at 10 uA gave the first DAC a 55 ns step response, under the DLL bandwidth.
* Six base units and a band step of a quarter of the diode give 6 + band steps, 3.5:1 over the 16 codes, so that
* 2.5 GHz at ff, -40 C and 3.0 GHz at ss, 125 C each leave a band to spare. The ring takes 5 + band (RING BAND BASE).
XMnu nu nu su gnd sg13_hv_nmos w=1u l=1u m=4
XSnu su vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=4
XMb5 p1 nu s5 gnd sg13_hv_nmos w=1u l=1u m=6
XSb5 s5 vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=6
XMb0 p1 nu sb0 gnd sg13_hv_nmos w=1u l=1u m=1
XSb0 sb0 band0 gnd gnd sg13_lv_nmos w=4u l=0.13u m=1
XMb1 p1 nu sb1 gnd sg13_hv_nmos w=1u l=1u m=2
XSb1 sb1 band1 gnd gnd sg13_lv_nmos w=4u l=0.13u m=2
XMb2 p1 nu sb2 gnd sg13_hv_nmos w=1u l=1u m=4
XSb2 sb2 band2 gnd gnd sg13_lv_nmos w=4u l=0.13u m=4
XMb3 p1 nu sb3 gnd sg13_hv_nmos w=1u l=1u m=8
XSb3 sb3 band3 gnd gnd sg13_lv_nmos w=4u l=0.13u m=8
XMp1 p1 p1 vcc vcc sg13_hv_pmos w=50u l=0.5u

* SPLIT INTO THE TWO PATHS
* The tail and ring paths are built alike, so their ratio depends on the trim widths only.
XMpt tn p1 vcc vcc sg13_hv_pmos w=50u l=0.5u
XMpr2 rn p1 vcc vcc sg13_hv_pmos w=50u l=0.5u

* TAIL PATH
XMtn tn tn stn gnd sg13_hv_nmos w={1u/(k_ring*trim_step)} l=1u ng={floor(1/(k_ring*trim_step)+0.5)}
XStn stn vdd gnd gnd sg13_lv_nmos w={1u/(k_ring*trim_step)} l=0.13u ng={floor(1/(k_ring*trim_step)+0.5)}
XMto p2 tn sto gnd sg13_hv_nmos w={1u/(k_ring*trim_step)} l=1u ng={floor(1/(k_ring*trim_step)+0.5)}
XSto sto vdd gnd gnd sg13_lv_nmos w={1u/(k_ring*trim_step)} l=0.13u ng={floor(1/(k_ring*trim_step)+0.5)}
XMp2 p2 p2 vcc vcc sg13_hv_pmos w=70u l=0.7u m=4
XMp2o xt p2 vcc vcc sg13_hv_pmos w=70u l=0.7u m=4

* RING PATH
* Trim LSB is one 1 um finger, and the wide devices are made of 1 um fingers too so that narrow-width effects cancel.
XMrn rn rn srn gnd sg13_hv_nmos w={1u/(k_ring*trim_step)} l=1u ng={floor(1/(k_ring*trim_step)+0.5)}
XSrn srn vdd gnd gnd sg13_lv_nmos w={1u/(k_ring*trim_step)} l=0.13u ng={floor(1/(k_ring*trim_step)+0.5)}
XMrf p3 rn srf gnd sg13_hv_nmos w={1u*(1-16*trim_step)/trim_step} l=1u ng={floor((1-16*trim_step)/trim_step+0.5)}
XSrf srf vdd gnd gnd sg13_lv_nmos w={1u*(1-16*trim_step)/trim_step} l=0.13u ng={floor((1-16*trim_step)/trim_step+0.5)}
XMt0 p3 rn st0 gnd sg13_hv_nmos w=1u l=1u
XSt0 st0 trim0 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMt1 p3 rn st1 gnd sg13_hv_nmos w=1u l=1u m=2
XSt1 st1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u m=2
XMt2 p3 rn st2 gnd sg13_hv_nmos w=1u l=1u m=4
XSt2 st2 trim2 gnd gnd sg13_lv_nmos w=1u l=0.13u m=4
XMt3 p3 rn st3 gnd sg13_hv_nmos w=1u l=1u m=8
XSt3 st3 trim3 gnd gnd sg13_lv_nmos w=1u l=0.13u m=8
XMt4 p3 rn st4 gnd sg13_hv_nmos w=1u l=1u m=16
XSt4 st4 trim4 gnd gnd sg13_lv_nmos w=1u l=0.13u m=16
XMp3 p3 p3 vcc vcc sg13_hv_pmos w={70u*k_ring} l=0.7u m=4
XMp3o xr2 p3f vcc vcc sg13_hv_pmos w={70u*k_ring} l=0.7u m=4

* RING PATH FILTER
* The ring path's white noise would reach the ring line from 10 to 100 MHz, where injection no longer filters it, so
* the output mirror's gate takes it through a low-pass near 4 MHz. No DC current flows in the resistor, and the VCDL
* path has no such pole.
XRf3 p3 p3f gnd rppd w=1u l=25u
XCf3 p3f vcc cap_cmim w=60u l=60u

* REPLICA FEEDS
* Each replica takes twice its line's unit current straight from tn, so neither a tail unit, a line reference unit nor
* the split and the ring path's own mirrors lie between the ring's replica and the VCDL's. Every copy is two separate
* instances, because the kit draws dl, dw and the threshold once per instance. The drains sit one V_BE under vcc,
* near p2 and p3, so the copies carry what Mto and the ring fingers carry.
* The VCDL copies' gates sit behind 1.1 kOhm, so the replica's current lags tn by about what the line's does through
* p2 and xt. Fed straight from tn, the replica led the line by 3 ns at band 0 and the cell delay overshot by 103 %.
XRtv tn tnv gnd rppd w=1u l=4u
XMtf1 tail_feed tnv stf1 gnd sg13_hv_nmos w={1u/(k_ring*trim_step)} l=1u ng={floor(1/(k_ring*trim_step)+0.5)}
XStf1 stf1 vdd gnd gnd sg13_lv_nmos w={1u/(k_ring*trim_step)} l=0.13u ng={floor(1/(k_ring*trim_step)+0.5)}
XMtf2 tail_feed tnv stf2 gnd sg13_hv_nmos w={1u/(k_ring*trim_step)} l=1u ng={floor(1/(k_ring*trim_step)+0.5)}
XStf2 stf2 vdd gnd gnd sg13_lv_nmos w={1u/(k_ring*trim_step)} l=0.13u ng={floor(1/(k_ring*trim_step)+0.5)}

* The ring replica's copy is the ring path's fingers and trim on tn through the ring path's low-pass.
XRfc tn tnf gnd rppd w=1u l=25u
XCfc tnf gnd cap_cmim w=60u l=60u
XMcf1 ring_feed tnf scf1 gnd sg13_hv_nmos w={1u*(1-16*trim_step)/trim_step} l=1u ng={floor((1-16*trim_step)/trim_step+0.5)}
XScf1 scf1 vdd gnd gnd sg13_lv_nmos w={1u*(1-16*trim_step)/trim_step} l=0.13u ng={floor((1-16*trim_step)/trim_step+0.5)}
XMcf2 ring_feed tnf scf2 gnd sg13_hv_nmos w={1u*(1-16*trim_step)/trim_step} l=1u ng={floor((1-16*trim_step)/trim_step+0.5)}
XScf2 scf2 vdd gnd gnd sg13_lv_nmos w={1u*(1-16*trim_step)/trim_step} l=0.13u ng={floor((1-16*trim_step)/trim_step+0.5)}
XMc0 ring_feed tnf sc0 gnd sg13_hv_nmos w=1u l=1u m=2
XSc0 sc0 trim0 gnd gnd sg13_lv_nmos w=1u l=0.13u m=2
XMc1 ring_feed tnf sc1 gnd sg13_hv_nmos w=1u l=1u m=4
XSc1 sc1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u m=4
XMc2 ring_feed tnf sc2 gnd sg13_hv_nmos w=1u l=1u m=8
XSc2 sc2 trim2 gnd gnd sg13_lv_nmos w=1u l=0.13u m=8
XMc3a ring_feed tnf sc3a gnd sg13_hv_nmos w=1u l=1u m=8
XSc3a sc3a trim3 gnd gnd sg13_lv_nmos w=1u l=0.13u m=8
XMc3b ring_feed tnf sc3b gnd sg13_hv_nmos w=1u l=1u m=8
XSc3b sc3b trim3 gnd gnd sg13_lv_nmos w=1u l=0.13u m=8
XMc4a ring_feed tnf sc4a gnd sg13_hv_nmos w=1u l=1u m=16
XSc4a sc4a trim4 gnd gnd sg13_lv_nmos w=1u l=0.13u m=16
XMc4b ring_feed tnf sc4b gnd sg13_hv_nmos w=1u l=1u m=16
XSc4b sc4b trim4 gnd gnd sg13_lv_nmos w=1u l=0.13u m=16

* RING OFFSET SLOPE
* ring_slope is a share of I_u that leaves the ring path, and the same share of 0.251 Iz (I_u at 27 C) joins it,
* so the ring current falls against the VCDL's with temperature by ring_slope (I_u - 0.251 Iz), zero at 27 C.
* 0.251 Iz gets a diode like XMin, so that both copies keep their diodes' length and a width of 1 um or more.
* Copies made narrow or long instead moved the zero by a quarter of the copied current.
.param ring_slope=0.13
XMzc sz zp vcc vcc sg13_hv_pmos w=10.04u l=1u                  ; Iz is 4.0 I_u at 27 C (tt, DC run)
XMzd sz sz gnd gnd sg13_hv_nmos w=16u l=4u
XMsz p3 sz gnd gnd sg13_hv_nmos w={ring_slope*16u} l=4u
XMsu p3 pb vcc vcc sg13_hv_pmos w={ring_slope*20u} l=4u

* The ring replica sets the ring's speed, so its feed takes the same slope at twice the current, as it takes twice
* the ring path's current.
XMsz2 ring_feed sz gnd gnd sg13_hv_nmos w={ring_slope*32u} l=4u
XMsu2 ring_feed pb vcc vcc sg13_hv_pmos w={ring_slope*40u} l=4u

* RING BAND BASE
* A free-running ring stage never settles, so the ring's frequency rises more slowly with current than the VCDL
* cell's speed, and with a common base the ring ran 4 % further ahead of the VCDL at 2.5 GHz than at 3.0 GHz. The
* ring path and its feed give back ring_cut * k_ring band units, so the ring's base is about one unit under the
* VCDL's six. Taking the unit off the ring alone would starve the ring at ss, 125 C, band 0 and vctrl 0.35 V, where
* it then failed to start in the cell bench's 5 ns.
* Eight separate unit instances feed the cut's diode, because the kit draws each instance once whatever its m, and
* the diode has XMp1's current density.
.param ring_cut=1.38
XMcu1 pd nu scu gnd sg13_hv_nmos w=1u l=1u
XMcu2 pd nu scu gnd sg13_hv_nmos w=1u l=1u
XMcu3 pd nu scu gnd sg13_hv_nmos w=1u l=1u
XMcu4 pd nu scu gnd sg13_hv_nmos w=1u l=1u
XMcu5 pd nu scu gnd sg13_hv_nmos w=1u l=1u
XMcu6 pd nu scu gnd sg13_hv_nmos w=1u l=1u
XMcu7 pd nu scu gnd sg13_hv_nmos w=1u l=1u
XMcu8 pd nu scu gnd sg13_hv_nmos w=1u l=1u
XScu scu vdd gnd gnd sg13_lv_nmos w=4u l=0.13u m=8
XMcd pd pd vcc vcc sg13_hv_pmos w=120u l=2u

* The outputs' gates take pd through a low-pass like the ring path's, because the feed's share would otherwise reach
* the ring replica unfiltered.
XRcd pd pdf gnd rppd w=1u l=25u
XCcd pdf vcc cap_cmim w=60u l=60u
XMco p3 pdf vcc vcc sg13_hv_pmos w={15u*ring_cut*k_ring} l=2u
XMck1 ring_feed pdf vcc vcc sg13_hv_pmos w={15u*ring_cut*k_ring} l=2u
XMck2 ring_feed pdf vcc vcc sg13_hv_pmos w={15u*ring_cut*k_ring} l=2u

* AUX PATH
XMna p4 iin gnd gnd sg13_hv_nmos w=16u l=4u m=5
XMp4 p4 p4 vcc vcc sg13_hv_pmos w=100u l=2u
XMp4o xa p4 vcc vcc sg13_hv_pmos w=100u l=2u m=4

* LINE DRIVERS
* Reference tail unit with an NMOS beta helper. Mc drops one VGS so the unit's Vce stays near VBE (BVCEO 1.4 V).
XQt ct tail_line et gnd npn13G2 Nx=1
XRt et gnd gnd rppd w=1u l=3.6u
XMct xt xt ct gnd sg13_hv_nmos w=200u l=0.5u
XMft vcc xt tail_line gnd sg13_hv_nmos w=200u l=0.5u
XMbt tail_line iin gnd gnd sg13_hv_nmos w=16u l=4u m=10
XCt xt gnd cap_cmim w=10u l=10u                  ; dominant pole of the line loop

XQg cg ring_line eg gnd npn13G2 Nx=1
XRg eg gnd gnd rppd w=1u l=3.6u
XMcg xr2 xr2 cg gnd sg13_hv_nmos w=200u l=0.5u
XMfg vcc xr2 ring_line gnd sg13_hv_nmos w=200u l=0.5u
XMbg ring_line iin gnd gnd sg13_hv_nmos w=16u l=4u m=10
XCg xr2 gnd cap_cmim w=14u l=14u

XQa ca aux_line ea gnd npn13G2 Nx=1
XRa ea gnd gnd rppd w=1u l=3.6u
XMca xa xa ca gnd sg13_hv_nmos w=100u l=0.5u
XMfa vcc xa aux_line gnd sg13_hv_nmos w=100u l=0.5u
XMba aux_line iin gnd gnd sg13_hv_nmos w=16u l=4u m=5
XCa xa gnd cap_cmim w=36u l=36u
.ends
