.subckt vctrl_monitor vctrl vhi vlo high low vdd gnd

* BIAS
XRb vdd nb gnd rppd w=0.5u l=500u              ; about 2.5 uA from vdd
XMnb nb nb gnd gnd sg13_lv_nmos w=2u l=2u
XMpb pb nb gnd gnd sg13_lv_nmos w=2u l=2u
XMpd pb pb vdd vdd sg13_lv_pmos w=4u l=2u

* HIGH COMPARATOR
* NMOS pair, since vhi sits too close to vdd for a PMOS pair. The second stage copies
* the load diode, so the first stage balances at the diode voltage and has no systematic offset.
XMth th nb gnd gnd sg13_lv_nmos w=2u l=2u
XM1 d1 vctrl th gnd sg13_lv_nmos w=20u l=2u
XM2 oh vhi th gnd sg13_lv_nmos w=20u l=2u
XM3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=2u
XM4 oh d1 vdd vdd sg13_lv_pmos w=4u l=2u
XM9 o2 oh vdd vdd sg13_lv_pmos w=4u l=2u
XM10 o2 nb gnd gnd sg13_lv_nmos w=1u l=2u
XMi1p high o2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi1n high o2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* Hysteresis: while high is set a small extra current holds the first stage up.
XMh1 hh pb vdd vdd sg13_lv_pmos w=1u l=2u
XMh2 oh o2 hh vdd sg13_lv_pmos w=0.5u l=0.13u

* LOW COMPARATOR
* PMOS pair, since vlo is below an NMOS threshold.
XMtl tl pb vdd vdd sg13_lv_pmos w=4u l=2u
XM5 d5 vctrl tl vdd sg13_lv_pmos w=40u l=2u
XM6 ol vlo tl vdd sg13_lv_pmos w=40u l=2u
XM7 d5 d5 gnd gnd sg13_lv_nmos w=2u l=2u
XM8 ol d5 gnd gnd sg13_lv_nmos w=2u l=2u
XM11 o3 ol gnd gnd sg13_lv_nmos w=2u l=2u
XM12 o3 pb vdd vdd sg13_lv_pmos w=2u l=2u
XMi2p o3b o3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi2n o3b o3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMi3p low o3b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi3n low o3b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XMl1 ll nb gnd gnd sg13_lv_nmos w=0.5u l=2u
XMl2 ol low ll gnd sg13_lv_nmos w=0.5u l=0.13u
.ends
