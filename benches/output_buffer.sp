output buffer bench: swing, edges and supply current into 200 fF per side
* MODELS
.param vdd=1.2 vcc=2.5
.include blocks/output_buffer.sp

* BIAS
* A buffered diode-connected tail unit stands in for the aux_line. Its current is PTAT over rppd
* like the tail_dac's, 200 uA at 27 C on typical resistors (the sense current is 378.902 uA there).
Vbench vbench 0 {vcc}
Bptat ptat 0 V = (temper+273.15)/300.15
Vsense ptat sense 0
XRsense sense 0 0 rppd w=1u l=10u
Fbias vbench biasc Vsense 0.527841
* The 1 kOhm in the diode connection lets the hot operating point converge (a direct short gives a singular matrix).
Rdiode biasc biasref 1k
XQb biasc biasref biase 0 npn13G2 Nx=1
XRb biase 0 0 rppd w=1u l=3.6u
Ebias bias 0 biasref 0 1

* OPERATING POINT
* npn13G2 above about 60 C never converges by direct iteration, and its failed attempt leaves
* gmin stepping prone to singular-matrix warnings, so the direct attempt is skipped.
.option noopiter

* RING NODE STAND-IN
* PTAT swing (0.30 V at 27 C) with 100 ps edges through 1 kOhm, close to a ring node.
.param per3=333.333p per25=400p
V3u u3 0 PULSE(0 1 0 100p 100p {per3/2-100p} {per3})
V25u u25 0 PULSE(0 1 0 100p 100p {per25/2-100p} {per25})
B3p s3p 0 V = vcc - 0.3*(temper+273.15)/300.15*(1-v(u3))
B3n s3n 0 V = vcc - 0.3*(temper+273.15)/300.15*v(u3)
B25p s25p 0 V = vcc - 0.3*(temper+273.15)/300.15*(1-v(u25))
B25n s25n 0 V = vcc - 0.3*(temper+273.15)/300.15*v(u25)
R3p s3p in3p 1k
R3n s3n in3n 1k
R25p s25p in25p 1k
R25n s25n in25n 1k

* BUFFERS AT 3.0 AND 2.5 GHZ
Vcc3 vcc3 0 {vcc}
Vcc25 vcc25 0 {vcc}
X3 in3p in3n out3p out3n bias vcc3 0 output_buffer
X25 in25p in25n out25p out25n bias vcc25 0 output_buffer
C3p out3p 0 200f
C3n out3n 0 200f
C25p out25p 0 200f
C25n out25n 0 200f

.control
set num_threads=1
tran 1p 6n 2n

* SWING AND EDGES AT 3 GHZ
let hi = -1
let lo = -1
meas tran hi max v(out3p) from=4n to=6n
meas tran lo min v(out3p) from=4n to=6n
let swing = hi - lo
let v20 = lo + 0.2*swing
let v80 = lo + 0.8*swing
* The trig/targ form keeps the helper measures out of the figure lines.
meas tran rise trig v(out3p) val=$&v20 rise=1 td=4n targ v(out3p) val=$&v80 rise=1 td=4n
meas tran fall trig v(out3p) val=$&v80 fall=1 td=4n targ v(out3p) val=$&v20 fall=1 td=4n
let diff_pp = vecmax(v(out3p)-v(out3n)) - vecmin(v(out3p)-v(out3n))

* SUPPLY
let i3 = 0
meas tran i3 avg i(vcc3) from=3n to=6n
let icc = -i3

* SWING AT 2.5 GHZ
let hi25 = -1
let lo25 = -1
meas tran hi25 max v(out25p) from=4n to=6n
meas tran lo25 min v(out25p) from=4n to=6n
let swing25 = hi25 - lo25

* DEVICE RULES
let vce_max = 0
let vbc_fwd_max = -1
let vce_tail_min = 9
let vce = vecmax(v(x3.mid_n)-v(x3.emit1))
let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
let vce = vecmax(v(x3.mid_p)-v(x3.emit1))
let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
let vce = vecmax(v(out3n)-v(x3.emit2))
let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
let vce = vecmax(v(out3p)-v(x3.emit2))
let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
let vce = vecmax(v(x3.tail1)-v(x3.tail1e))
let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
let vce = vecmax(v(x3.tail2)-v(x3.tail2e))
let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
let vce = vecmin(v(x3.tail1)-v(x3.tail1e))
let vce_tail_min = vce_tail_min*(vce_tail_min le vce) + vce*(vce lt vce_tail_min)
let vce = vecmin(v(x3.tail2)-v(x3.tail2e))
let vce_tail_min = vce_tail_min*(vce_tail_min le vce) + vce*(vce lt vce_tail_min)
let vbc = vecmax(v(in3p)-v(x3.mid_n))
let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
let vbc = vecmax(v(in3n)-v(x3.mid_p))
let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
let vbc = vecmax(v(x3.mid_p)-v(out3n))
let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
let vbc = vecmax(v(x3.mid_n)-v(out3p))
let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)

* FIGURES
let rise_ps = rise*1e12
let fall_ps = fall*1e12
let icc_ma = icc*1e3
let power_mw = icc*v(vcc3)[0]*1e3
echo "ob_swing_v = $&swing"
echo "ob_diff_pp_v = $&diff_pp"
echo "ob_swing_2g5_v = $&swing25"
echo "ob_rise_ps = $&rise_ps"
echo "ob_fall_ps = $&fall_ps"
echo "ob_icc_ma = $&icc_ma"
echo "ob_power_mw = $&power_mw"
echo "ob_vce_max_v = $&vce_max"
echo "ob_vce_tail_min_v = $&vce_tail_min"
echo "ob_vbc_fwd_max_v = $&vbc_fwd_max"
.endc
.end
