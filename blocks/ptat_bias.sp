.subckt ptat_bias iout icp vmid vlo vhi swref vcc vdd gnd

* PTAT CORE
* Q2 is eight copies of Q1, so the core current is VT*ln(8)/R1 = 10 uA at 27 C.
XMp1 pg pg vcc vcc sg13_hv_pmos w=20u l=4u       ; long for Vds tolerance
XMp2 pa pg vcc vcc sg13_hv_pmos w=20u l=4u
XRh1 pg c2 gnd rppd w=1u l=190u                 ; 50k, keeps Q2 Vce near 1 V (BVCEO 1.4 V)
XRh2 pa qb gnd rppd w=1u l=190u                 ; same drop, so Mp1 and Mp2 see similar Vds
XQ1 qb qb gnd gnd npn13G2 Nx=1
XQ2 c2 qb e2 gnd npn13G2 Nx=1 m=8
XR1 e2 gnd gnd rppd w=1u l=21.3u                 ; sets I_u

* START-UP
* Mst pulls the PMOS gates down until the core current turns Mkill on.
XMpu st gnd vcc vcc sg13_hv_pmos w=0.3u l=20u   ; about 1 uA pull-up
XMkill st pn gnd gnd sg13_hv_nmos w=16u l=4u
XMst pg st qb gnd sg13_hv_nmos w=1u l=1u

* NMOS COPY OF THE CORE CURRENT
XMp3 pn pg vcc vcc sg13_hv_pmos w=20u l=4u
XMn3 pn pn gnd gnd sg13_hv_nmos w=16u l=4u

* OUTPUT CURRENTS
XMp5 iout pg vcc vcc sg13_hv_pmos w=20u l=4u
XMn6 dl pn gnd gnd sg13_hv_nmos w=16u l=4u
XMpl1 dl dl vdd vdd sg13_lv_pmos w=8u l=2u
XMpl2 icp dl vdd vdd sg13_lv_pmos w=8u l=2u

* SWING REFERENCE
XMn5 swref pn gnd gnd sg13_hv_nmos w=16u l=4u
XRsw vcc swref gnd rppd w=1u l=114u           ; Vsw = I_u*Rsw, PTAT

* REFERENCE VOLTAGE AND LADDER
* The ladder loads vbg, which only scales it by a resistor ratio.
XMp4 vbg pg vcc vcc sg13_hv_pmos w=20u l=4u m=2
XRb vbg xb gnd rppd w=1u l=62u                  ; zero TC of vbg near 0.96 V with this HBT
XQ3 xb xb gnd gnd npn13G2 Nx=1 m=2
XRl1 vbg vhi gnd rppd w=1u l=104.1u
XRl2 vhi vmid gnd rppd w=1u l=184.3u
XRl3 vmid vlo gnd rppd w=1u l=184.3u
XRl4 vlo gnd gnd rppd w=1u l=296.4u
.ends
