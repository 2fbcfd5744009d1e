.subckt cml_divider in_p in_n out_p out_n bias vcc gnd

* CLOCK FOLLOWERS, STAGE 1
* The followers drop the ring levels by one VBE onto the clock pairs and give the ring node a single Nx=1 base.
XQ1fp vcc in_p clk1_p gnd npn13G2 Nx=1
XQ1fn vcc in_n clk1_n gnd npn13G2 Nx=1
XR1fp clk1_p src1p gnd rppd w=1u l=9.5u    ; 2.5 kOhm drop keeps the source VCE under 1.4 V
XR1fn clk1_n src1n gnd rppd w=1u l=9.5u
XQ1sp src1p bias tail1p gnd npn13G2 Nx=1 m=1
XQ1sn src1n bias tail1n gnd npn13G2 Nx=1 m=1
XR1sp tail1p gnd gnd rppd w=1u l=3.6u m=1
XR1sn tail1n gnd gnd rppd w=1u l=3.6u m=1

* STAGE 1 MASTER
* The swing is 0.25 V rather than 0.3 V because the latch overshoot adds about 0.05 V of forward
* collector-base bias at the edges, and this keeps the peak under 0.4 V at 125 C.
XRmap vcc ma_p gnd rppd w=2u l=4.6u        ; 625 Ohm, 0.25 V at 0.4 mA
XRman vcc ma_n gnd rppd w=2u l=4.6u
XQmatp ma_n sa_n trkma gnd npn13G2 Nx=1
XQmatn ma_p sa_p trkma gnd npn13G2 Nx=1
XQmahp ma_n ma_p hldma gnd npn13G2 Nx=1
XQmahn ma_p ma_n hldma gnd npn13G2 Nx=1
XQmact trkma clk1_p clkma gnd npn13G2 Nx=1
XQmach hldma clk1_n clkma gnd npn13G2 Nx=1
XQmas clkma bias tailma gnd npn13G2 Nx=1 m=2  ; 2 units, 0.4 mA, divides up to at least 9 GHz
XRmas tailma gnd gnd rppd w=1u l=3.6u m=2

* STAGE 1 SLAVE
XRsap vcc sa_p gnd rppd w=2u l=4.6u
XRsan vcc sa_n gnd rppd w=2u l=4.6u
XQsatp sa_n ma_p trksa gnd npn13G2 Nx=1
XQsatn sa_p ma_n trksa gnd npn13G2 Nx=1
XQsahp sa_n sa_p hldsa gnd npn13G2 Nx=1
XQsahn sa_p sa_n hldsa gnd npn13G2 Nx=1
XQsact trksa clk1_n clksa gnd npn13G2 Nx=1
XQsach hldsa clk1_p clksa gnd npn13G2 Nx=1
XQsas clksa bias tailsa gnd npn13G2 Nx=1 m=2
XRsas tailsa gnd gnd rppd w=1u l=3.6u m=2

* CLOCK FOLLOWERS, STAGE 2
XQ2fp vcc sa_p clk2_p gnd npn13G2 Nx=1
XQ2fn vcc sa_n clk2_n gnd npn13G2 Nx=1
XR2fp clk2_p src2p gnd rppd w=1u l=9.5u
XR2fn clk2_n src2n gnd rppd w=1u l=9.5u
XQ2sp src2p bias tail2p gnd npn13G2 Nx=1 m=1
XQ2sn src2n bias tail2n gnd npn13G2 Nx=1 m=1
XR2sp tail2p gnd gnd rppd w=1u l=3.6u m=1
XR2sn tail2n gnd gnd rppd w=1u l=3.6u m=1

* STAGE 2 MASTER
XRmbp vcc mb_p gnd rppd w=2u l=4.6u
XRmbn vcc mb_n gnd rppd w=2u l=4.6u
XQmbtp mb_n out_n trkmb gnd npn13G2 Nx=1
XQmbtn mb_p out_p trkmb gnd npn13G2 Nx=1
XQmbhp mb_n mb_p hldmb gnd npn13G2 Nx=1
XQmbhn mb_p mb_n hldmb gnd npn13G2 Nx=1
XQmbct trkmb clk2_p clkmb gnd npn13G2 Nx=1
XQmbch hldmb clk2_n clkmb gnd npn13G2 Nx=1
XQmbs clkmb bias tailmb gnd npn13G2 Nx=1 m=2
XRmbs tailmb gnd gnd rppd w=1u l=3.6u m=2

* STAGE 2 SLAVE
XRsbp vcc out_p gnd rppd w=2u l=4.6u
XRsbn vcc out_n gnd rppd w=2u l=4.6u
XQsbtp out_n mb_p trksb gnd npn13G2 Nx=1
XQsbtn out_p mb_n trksb gnd npn13G2 Nx=1
XQsbhp out_n out_p hldsb gnd npn13G2 Nx=1
XQsbhn out_p out_n hldsb gnd npn13G2 Nx=1
XQsbct trksb clk2_n clksb gnd npn13G2 Nx=1
XQsbch hldsb clk2_p clksb gnd npn13G2 Nx=1
XQsbs clksb bias tailsb gnd npn13G2 Nx=1 m=2
XRsbs tailsb gnd gnd rppd w=1u l=3.6u m=2

.ends cml_divider
