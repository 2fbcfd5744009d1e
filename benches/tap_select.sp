tap_select delay from a and from b, and the dummy copy
* MODELS
.param vdd=1.2 vcc=2.5
.param per=2n itail=150u

.include blocks/tap_select.sp
.include blocks/cml_to_cmos.sp

* The npn13G2 self-heating node can go NaN in the first Newton step at the fast corner.
* A 100 MOhm shunt on every node lets gmin stepping recover.
.option rshunt=1e8

* SUPPLIES
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vsel_lo sel_lo 0 0
Vsel_hi sel_hi 0 {vdd}

* TAIL LINE AND LOAD LINE
* The load line is set before the transient, by a sweep that finds the gate voltage giving
* one load device a drop of vsw at one tail unit. vsw is PTAT, 0.3 V at 27 C.
Itail vcc tail {itail}
XQline tail tail line_emit 0 npn13G2 Nx=1
XRline line_emit 0 0 rppd w=1u l=3.6u
Vload load 0 1
Bswing vsw 0 V = 0.3*(temper+273.15)/300.15
XMreplica replica load vcc vcc sg13_hv_pmos w=9u l=0.4u ng=6
XQreplica replica tail replica_emit 0 npn13G2 Nx=1
XRreplica replica_emit 0 0 rppd w=1u l=3.6u

* CML SOURCES
* The tap in use and the other tap, 333 ps apart, through 50 Ohm with 20 ps edges.
Vuse_p unit_src_use_p 0 pulse(0 1 0.2n 20p 20p {per/2-20p} {per})
Buse_p src_use_p 0 V = v(vcc)-v(vsw)*(1-v(unit_src_use_p))
Vuse_n unit_src_use_n 0 pulse(1 0 0.2n 20p 20p {per/2-20p} {per})
Buse_n src_use_n 0 V = v(vcc)-v(vsw)*(1-v(unit_src_use_n))
Vother_p unit_src_other_p 0 pulse(0 1 0.533n 20p 20p {per/2-20p} {per})
Bother_p src_other_p 0 V = v(vcc)-v(vsw)*(1-v(unit_src_other_p))
Vother_n unit_src_other_n 0 pulse(1 0 0.533n 20p 20p {per/2-20p} {per})
Bother_n src_other_n 0 V = v(vcc)-v(vsw)*(1-v(unit_src_other_n))
Ruse_p src_use_p use_p 50
Ruse_n src_use_n use_n 50
Rother_p src_other_p other_p 50
Rother_n src_other_n other_n 50

* SELECTORS
* sel low passes a, sel high passes b, and the dummy copy passes a with b tied to the son level
* (vcc - 0.85 V). Tied to vcc or ground instead, the idle pair can stop the operating point.
Bson son 0 V = v(vcc)-0.85
Xsel_a use_p use_n other_p other_n sel_lo path_a_p path_a_n tail load vcc vdd 0 tap_select
Xsel_b other_p other_n use_p use_n sel_hi path_b_p path_b_n tail load vcc vdd 0 tap_select
Xdummy use_p use_n son son sel_lo path_d_p path_d_n tail load vcc vdd 0 tap_select

* NEXT STAGE
Xconv_a path_a_p path_a_n conv_a vcc vdd 0 cml_to_cmos
Xconv_b path_b_p path_b_n conv_b vcc vdd 0 cml_to_cmos
Xconv_d path_d_p path_d_n conv_d vcc vdd 0 cml_to_cmos

.control
set num_threads=1
option method=trap

* LOAD LINE
let load_set = -1
dc vload 0 1.8 0.01
let replica_drop = v(vcc)-v(replica)-v(vsw)
meas dc load_set when replica_drop=0 cross=1
if load_set < 0.05
  echo "tap_select bench: no load voltage gives the swing"
  quit 1
end
alter vload dc = $&load_set
tran 1p 8.2n

let in_diff = v(use_p)-v(use_n)
let a_diff = v(path_a_p)-v(path_a_n)
let b_diff = v(path_b_p)-v(path_b_n)
let d_diff = v(path_d_p)-v(path_d_n)
let vce_pair = v(path_a_p)-v(xsel_a.com_a)
let vce_tail = v(xsel_a.foot_com_a)-v(xsel_a.emit_a)
let vbc_pair = v(use_p)-v(path_a_n)

* MEASURES
let rise_in = -1
let fall_in = -1
let rise_a = -1
let fall_a = -1
let rise_b = -1
let fall_b = -1
let rise_d = -1
let fall_d = -1
let swing = -1
let vce_pair_max = -1
let vce_tail_max = -1
let vbc_fwd_max = -1
meas tran rise_in when in_diff=0 rise=3
meas tran fall_in when in_diff=0 fall=3
meas tran rise_a when a_diff=0 rise=3
meas tran fall_a when a_diff=0 fall=3
meas tran rise_b when b_diff=0 rise=3
meas tran fall_b when b_diff=0 fall=3
meas tran rise_d when d_diff=0 rise=3
meas tran fall_d when d_diff=0 fall=3
meas tran swing pp v(path_a_p) from=4n to=8n
meas tran vce_pair_max max vce_pair from=4n to=8n
meas tran vce_tail_max max vce_tail from=4n to=8n
meas tran vbc_fwd_max max vbc_pair from=4n to=8n
if rise_in < 0 or fall_in < 0 or rise_a < 0 or fall_a < 0 or rise_b < 0 or fall_b < 0 or rise_d < 0 or fall_d < 0 or swing < 0 or vce_pair_max < 0 or vce_tail_max < 0 or vbc_fwd_max < 0
  echo "tap_select bench: a measure failed"
  quit 1
end

* FIGURES
let delay_a_ps = 1e12*((rise_a-rise_in)+(fall_a-fall_in))/2
let delay_b_ps = 1e12*((rise_b-rise_in)+(fall_b-fall_in))/2
let delay_dummy_ps = 1e12*((rise_d-rise_in)+(fall_d-fall_in))/2
let delay_diff_ps = abs(delay_a_ps-delay_b_ps)
let skew_dummy_b_ps = abs(delay_dummy_ps-delay_b_ps)
let swing_mv = 1e3*swing
echo "delay_a_ps = $&delay_a_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "delay_diff_ps = $&delay_diff_ps"
echo "delay_dummy_ps = $&delay_dummy_ps"
echo "skew_dummy_b_ps = $&skew_dummy_b_ps"
echo "swing_mv = $&swing_mv"
echo "vce_pair_max = $&vce_pair_max"
echo "vce_tail_max = $&vce_tail_max"
echo "vbc_fwd_max = $&vbc_fwd_max"
.endc

.end
