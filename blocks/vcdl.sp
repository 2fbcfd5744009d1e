.subckt vcdl ref_p ref_n d0_p d0_n c30_p c30_n c36_p c36_n tap_p tap_n dref_p dref_n m_sel tail load son soff vcc vdd gnd

* RECEIVER AND D0
Xrx ref_p ref_n rx_p rx_n soff son tail load vcc gnd delay_cell
Xd0 rx_p rx_n d0_p d0_n soff son tail load vcc gnd delay_cell

* DELAY LINE
Xc1 d0_p d0_n c1_p c1_n soff son tail load vcc gnd delay_cell
Xc2 c1_p c1_n c2_p c2_n soff son tail load vcc gnd delay_cell
Xc3 c2_p c2_n c3_p c3_n soff son tail load vcc gnd delay_cell
Xc4 c3_p c3_n c4_p c4_n soff son tail load vcc gnd delay_cell
Xc5 c4_p c4_n c5_p c5_n soff son tail load vcc gnd delay_cell
Xc6 c5_p c5_n c6_p c6_n soff son tail load vcc gnd delay_cell
Xc7 c6_p c6_n c7_p c7_n soff son tail load vcc gnd delay_cell
Xc8 c7_p c7_n c8_p c8_n soff son tail load vcc gnd delay_cell
Xc9 c8_p c8_n c9_p c9_n soff son tail load vcc gnd delay_cell
Xc10 c9_p c9_n c10_p c10_n soff son tail load vcc gnd delay_cell
Xc11 c10_p c10_n c11_p c11_n soff son tail load vcc gnd delay_cell
Xc12 c11_p c11_n c12_p c12_n soff son tail load vcc gnd delay_cell
Xc13 c12_p c12_n c13_p c13_n soff son tail load vcc gnd delay_cell
Xc14 c13_p c13_n c14_p c14_n soff son tail load vcc gnd delay_cell
Xc15 c14_p c14_n c15_p c15_n soff son tail load vcc gnd delay_cell
Xc16 c15_p c15_n c16_p c16_n soff son tail load vcc gnd delay_cell
Xc17 c16_p c16_n c17_p c17_n soff son tail load vcc gnd delay_cell
Xc18 c17_p c17_n c18_p c18_n soff son tail load vcc gnd delay_cell
Xc19 c18_p c18_n c19_p c19_n soff son tail load vcc gnd delay_cell
Xc20 c19_p c19_n c20_p c20_n soff son tail load vcc gnd delay_cell
Xc21 c20_p c20_n c21_p c21_n soff son tail load vcc gnd delay_cell
Xc22 c21_p c21_n c22_p c22_n soff son tail load vcc gnd delay_cell
Xc23 c22_p c22_n c23_p c23_n soff son tail load vcc gnd delay_cell
Xc24 c23_p c23_n c24_p c24_n soff son tail load vcc gnd delay_cell
Xc25 c24_p c24_n c25_p c25_n soff son tail load vcc gnd delay_cell
Xc26 c25_p c25_n c26_p c26_n soff son tail load vcc gnd delay_cell
Xc27 c26_p c26_n c27_p c27_n soff son tail load vcc gnd delay_cell
Xc28 c27_p c27_n c28_p c28_n soff son tail load vcc gnd delay_cell
Xc29 c28_p c28_n c29_p c29_n soff son tail load vcc gnd delay_cell
Xc30 c29_p c29_n c30_p c30_n soff son tail load vcc gnd delay_cell
Xc31 c30_p c30_n c31_p c31_n soff son tail load vcc gnd delay_cell
Xc32 c31_p c31_n c32_p c32_n soff son tail load vcc gnd delay_cell
Xc33 c32_p c32_n c33_p c33_n soff son tail load vcc gnd delay_cell
Xc34 c33_p c33_n c34_p c34_n soff son tail load vcc gnd delay_cell
Xc35 c34_p c34_n c35_p c35_n soff son tail load vcc gnd delay_cell
Xc36 c35_p c35_n c36_p c36_n soff son tail load vcc gnd delay_cell
Xend c36_p c36_n end_p end_n soff son tail load vcc gnd delay_cell

* TAP LOADS
* Cells 30 and 36 drive the real selector and D0 the dummy one, every other output a tap_dummy.
Xsel c30_p c30_n c36_p c36_n m_sel tap_p tap_n tail load vcc vdd gnd tap_select
Xseld d0_p d0_n son son gnd dref_p dref_n tail load vcc vdd gnd tap_select
Xtd1 c1_p c1_n vcc gnd tap_dummy
Xtd2 c2_p c2_n vcc gnd tap_dummy
Xtd3 c3_p c3_n vcc gnd tap_dummy
Xtd4 c4_p c4_n vcc gnd tap_dummy
Xtd5 c5_p c5_n vcc gnd tap_dummy
Xtd6 c6_p c6_n vcc gnd tap_dummy
Xtd7 c7_p c7_n vcc gnd tap_dummy
Xtd8 c8_p c8_n vcc gnd tap_dummy
Xtd9 c9_p c9_n vcc gnd tap_dummy
Xtd10 c10_p c10_n vcc gnd tap_dummy
Xtd11 c11_p c11_n vcc gnd tap_dummy
Xtd12 c12_p c12_n vcc gnd tap_dummy
Xtd13 c13_p c13_n vcc gnd tap_dummy
Xtd14 c14_p c14_n vcc gnd tap_dummy
Xtd15 c15_p c15_n vcc gnd tap_dummy
Xtd16 c16_p c16_n vcc gnd tap_dummy
Xtd17 c17_p c17_n vcc gnd tap_dummy
Xtd18 c18_p c18_n vcc gnd tap_dummy
Xtd19 c19_p c19_n vcc gnd tap_dummy
Xtd20 c20_p c20_n vcc gnd tap_dummy
Xtd21 c21_p c21_n vcc gnd tap_dummy
Xtd22 c22_p c22_n vcc gnd tap_dummy
Xtd23 c23_p c23_n vcc gnd tap_dummy
Xtd24 c24_p c24_n vcc gnd tap_dummy
Xtd25 c25_p c25_n vcc gnd tap_dummy
Xtd26 c26_p c26_n vcc gnd tap_dummy
Xtd27 c27_p c27_n vcc gnd tap_dummy
Xtd28 c28_p c28_n vcc gnd tap_dummy
Xtd29 c29_p c29_n vcc gnd tap_dummy
Xtd31 c31_p c31_n vcc gnd tap_dummy
Xtd32 c32_p c32_n vcc gnd tap_dummy
Xtd33 c33_p c33_n vcc gnd tap_dummy
Xtd34 c34_p c34_n vcc gnd tap_dummy
Xtd35 c35_p c35_n vcc gnd tap_dummy
Xtdend end_p end_n vcc gnd tap_dummy

* WIRE ESTIMATE
* 5 fF per output until the extracted ring load replaces it
Cw_d0_p d0_p gnd 5f
Cw_d0_n d0_n gnd 5f
Cw_c1_p c1_p gnd 5f
Cw_c1_n c1_n gnd 5f
Cw_c2_p c2_p gnd 5f
Cw_c2_n c2_n gnd 5f
Cw_c3_p c3_p gnd 5f
Cw_c3_n c3_n gnd 5f
Cw_c4_p c4_p gnd 5f
Cw_c4_n c4_n gnd 5f
Cw_c5_p c5_p gnd 5f
Cw_c5_n c5_n gnd 5f
Cw_c6_p c6_p gnd 5f
Cw_c6_n c6_n gnd 5f
Cw_c7_p c7_p gnd 5f
Cw_c7_n c7_n gnd 5f
Cw_c8_p c8_p gnd 5f
Cw_c8_n c8_n gnd 5f
Cw_c9_p c9_p gnd 5f
Cw_c9_n c9_n gnd 5f
Cw_c10_p c10_p gnd 5f
Cw_c10_n c10_n gnd 5f
Cw_c11_p c11_p gnd 5f
Cw_c11_n c11_n gnd 5f
Cw_c12_p c12_p gnd 5f
Cw_c12_n c12_n gnd 5f
Cw_c13_p c13_p gnd 5f
Cw_c13_n c13_n gnd 5f
Cw_c14_p c14_p gnd 5f
Cw_c14_n c14_n gnd 5f
Cw_c15_p c15_p gnd 5f
Cw_c15_n c15_n gnd 5f
Cw_c16_p c16_p gnd 5f
Cw_c16_n c16_n gnd 5f
Cw_c17_p c17_p gnd 5f
Cw_c17_n c17_n gnd 5f
Cw_c18_p c18_p gnd 5f
Cw_c18_n c18_n gnd 5f
Cw_c19_p c19_p gnd 5f
Cw_c19_n c19_n gnd 5f
Cw_c20_p c20_p gnd 5f
Cw_c20_n c20_n gnd 5f
Cw_c21_p c21_p gnd 5f
Cw_c21_n c21_n gnd 5f
Cw_c22_p c22_p gnd 5f
Cw_c22_n c22_n gnd 5f
Cw_c23_p c23_p gnd 5f
Cw_c23_n c23_n gnd 5f
Cw_c24_p c24_p gnd 5f
Cw_c24_n c24_n gnd 5f
Cw_c25_p c25_p gnd 5f
Cw_c25_n c25_n gnd 5f
Cw_c26_p c26_p gnd 5f
Cw_c26_n c26_n gnd 5f
Cw_c27_p c27_p gnd 5f
Cw_c27_n c27_n gnd 5f
Cw_c28_p c28_p gnd 5f
Cw_c28_n c28_n gnd 5f
Cw_c29_p c29_p gnd 5f
Cw_c29_n c29_n gnd 5f
Cw_c30_p c30_p gnd 5f
Cw_c30_n c30_n gnd 5f
Cw_c31_p c31_p gnd 5f
Cw_c31_n c31_n gnd 5f
Cw_c32_p c32_p gnd 5f
Cw_c32_n c32_n gnd 5f
Cw_c33_p c33_p gnd 5f
Cw_c33_n c33_n gnd 5f
Cw_c34_p c34_p gnd 5f
Cw_c34_n c34_n gnd 5f
Cw_c35_p c35_p gnd 5f
Cw_c35_n c35_n gnd 5f
Cw_c36_p c36_p gnd 5f
Cw_c36_n c36_n gnd 5f
Cw_end_p end_p gnd 5f
Cw_end_n end_n gnd 5f
.ends vcdl
