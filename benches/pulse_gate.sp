pulse_gate pulse width, levels, disable and device rules
* MODELS
.param vdd=1.2 vcc=2.5
.param per=2n itail=160u delay=55.6p
.csparam vcc_set={vcc}
.csparam delay_set={delay}

.include blocks/pulse_gate.sp
.include blocks/delay_cell.sp

* The npn13G2 self-heating node can go NaN in the first Newton step at the fast corner.
* A 100 MOhm shunt on every node lets gmin stepping recover.
.option rshunt=1e8

* SUPPLIES
Vcc vcc 0 {vcc}
Vcc_gate vcc_gate 0 {vcc}
Vdd vdd 0 {vdd}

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

* START AND END INPUTS
* a0 and a1 carry the same edge, b0 and b1 follow two and three cell delays later, through 50 Ohm with 60 ps edges.
Vstart unit_a 0 pulse(0 1 0.2n 60p 60p {per/2-60p} {per})
Vend0 unit_b0 0 pulse(0 1 {0.2n+2*delay} 60p 60p {per/2-60p} {per})
Vend1 unit_b1 0 pulse(0 1 {0.2n+3*delay} 60p 60p {per/2-60p} {per})
Ba0_p src_a0_p 0 V = v(vcc)-v(vsw)*(1-v(unit_a))
Ba0_n src_a0_n 0 V = v(vcc)-v(vsw)*v(unit_a)
Ba1_p src_a1_p 0 V = v(vcc)-v(vsw)*(1-v(unit_a))
Ba1_n src_a1_n 0 V = v(vcc)-v(vsw)*v(unit_a)
Bb0_p src_b0_p 0 V = v(vcc)-v(vsw)*(1-v(unit_b0))
Bb0_n src_b0_n 0 V = v(vcc)-v(vsw)*v(unit_b0)
Bb1_p src_b1_p 0 V = v(vcc)-v(vsw)*(1-v(unit_b1))
Bb1_n src_b1_n 0 V = v(vcc)-v(vsw)*v(unit_b1)
Ra0_p src_a0_p a0_p 50
Ra0_n src_a0_n a0_n 50
Ra1_p src_a1_p a1_p 50
Ra1_n src_a1_n a1_n 50
Rb0_p src_b0_p b0_p 50
Rb0_n src_b0_n b0_n 50
Rb1_p src_b1_p b1_p 50
Rb1_n src_b1_n b1_n 50

* ENABLE
* Low for the first 5 ns, then high.
Ven en 0 pwl(0 0 5n 0 5.05n {vdd})

* GATE AND RING STAGE 0 AS LOAD
Xgate a0_p a0_n a1_p a1_n b0_p b0_n b1_p b1_n en inj_p inj_n tail load vcc_gate vdd 0 pulse_gate
Xstage vcc stage_in_n stage_p stage_n inj_p inj_n tail load vcc 0 delay_cell
Bstage_in stage_in_n 0 V = v(vcc)-v(vsw)
Cwire_p inj_p 0 5f
Cwire_n inj_n 0 5f

.control
set num_threads=1
option method=trap

* LOAD LINE
let load_set = -1
dc vload 0 1.8 0.01
let replica_drop = v(vcc)-v(replica)-v(vsw)
meas dc load_set when replica_drop=0 cross=1
if load_set < 0.05
  echo "pulse_gate bench: no load voltage gives the swing"
  quit 1
end
alter vload dc = $&load_set
tran 1p 9.5n

let inj_diff = v(inj_p)-v(inj_n)
let a_diff = v(a0_p)-v(a0_n)
let b_diff = v(b0_p)-v(b0_n)
* DEVICE RULES (interpolator pairs, NOR inputs and force on node_p, reference on node_n, cascode, tail units)
let vce_upper = max(v(xgate.node_p),v(xgate.node_n))-v(xgate.com)
let vce_lower = v(xgate.com)-v(xgate.tail_c)
let vce_tail = v(xgate.tail_c)-v(xgate.emit1)
let vce_follow = vcc-v(inj_p)
let vce_force = vcc-v(xgate.cas_base)
let vce_interp = max(max(v(xgate.s_p),v(xgate.s_n))-v(xgate.s0_com),max(v(xgate.e_p),v(xgate.e_n))-v(xgate.e0_com))
let vbc_upper = max(max(v(xgate.s_n),v(xgate.e_p))-v(xgate.node_p),v(xgate.mid)-v(xgate.node_n))
let vbc_force = v(xgate.force_base)-v(xgate.node_p)
let vbc_lower = v(xgate.cas_base)-v(xgate.com)
let vbc_interp = vcc-min(min(v(xgate.s_p),v(xgate.s_n)),min(v(xgate.e_p),v(xgate.e_n)))

* MEASURES
let off_p = -1
let off_n = -1
let rise_a = -1
let rise_b = -1
let rise_inj = -1
let fall_inj = -1
let high_inj = -1
let low_inj = -1
let vce_upper_max = -1
let vce_lower_max = -1
let vce_tail_max = -1
let vce_follow_max = -1
let vce_force_max = -1
let vce_interp_max = -1
let vbc_upper_max = -1
let vbc_force_max = -10
let vbc_lower_max = -10
let vbc_interp_max = -1
let gate_icc = 1
meas tran off_p avg v(inj_p) from=2n to=4.5n
meas tran off_n avg v(inj_n) from=2n to=4.5n
meas tran rise_a when a_diff=0 rise=4
meas tran rise_b when b_diff=0 rise=4
meas tran rise_inj when inj_diff=0 rise=1
meas tran fall_inj when inj_diff=0 fall=1
meas tran high_inj max v(inj_p) from=6n to=9.5n
meas tran low_inj min v(inj_p) from=6n to=9.5n
meas tran vce_upper_max max vce_upper from=2n to=9.5n
meas tran vce_lower_max max vce_lower from=2n to=9.5n
meas tran vce_tail_max max vce_tail from=2n to=9.5n
meas tran vce_follow_max max vce_follow from=2n to=9.5n
meas tran vce_force_max max vce_force from=2n to=9.5n
meas tran vce_interp_max max vce_interp from=2n to=9.5n
meas tran vbc_upper_max max vbc_upper from=2n to=9.5n
meas tran vbc_force_max max vbc_force from=2n to=9.5n
meas tran vbc_interp_max max vbc_interp from=2n to=9.5n
meas tran vbc_lower_max max vbc_lower from=2n to=9.5n
meas tran gate_icc avg i(vcc_gate) from=5.5n to=9.5n

* DISABLED GATE AT THE INPUTS' EDGES
let off_high = 10
let off_low = -10
meas tran off_high max inj_diff from=1n to=4.9n
meas tran off_low min inj_diff from=1n to=4.9n
if off_high > 5 or off_low < -5
  echo "pulse_gate bench: a measure failed"
  quit 1
end

* EDGES AT THE STEERING INPUTS (10 to 90 % of the differential swing)
let diff_high = -1
let diff_low = 1
meas tran diff_high max inj_diff from=6n to=9.5n
meas tran diff_low min inj_diff from=6n to=9.5n
let level10 = diff_low+0.1*(diff_high-diff_low)
let level90 = diff_low+0.9*(diff_high-diff_low)
let rise10 = -1
let rise90 = -1
let fall90 = -1
let fall10 = -1
meas tran rise10 when inj_diff=$&level10 rise=1 from=5.5n
meas tran rise90 when inj_diff=$&level90 rise=1 from=5.5n
meas tran fall90 when inj_diff=$&level90 fall=1 from=5.5n
meas tran fall10 when inj_diff=$&level10 fall=1 from=5.5n
if diff_high < 0 or diff_low > 0 or rise10 < 0 or rise90 < rise10 or fall90 < rise90 or fall10 < fall90
  echo "pulse_gate bench: an edge measure failed"
  quit 1
end
if off_p < 0 or off_n < 0 or rise_a < 0 or rise_b < 0 or rise_inj < 0 or fall_inj < 0 or high_inj < 0 or low_inj < 0
  echo "pulse_gate bench: a measure failed"
  quit 1
end
if vce_upper_max < 0 or vce_lower_max < 0 or vce_tail_max < 0 or vce_follow_max < 0 or vce_force_max < 0 or vce_interp_max < 0
  echo "pulse_gate bench: a measure failed"
  quit 1
end
if vbc_upper_max < 0 or vbc_force_max < -5 or vbc_lower_max < -5 or vbc_interp_max < 0 or gate_icc > 0
  echo "pulse_gate bench: a measure failed"
  quit 1
end
if rise_inj < 5n
  echo "pulse_gate bench: injection while disabled"
  quit 1
end

* FIGURES
let pulse_width_ps = 1e12*(fall_inj-rise_inj)
let pulse_cells = pulse_width_ps/(1e12*delay_set)
let delay_a_ps = 1e12*(rise_inj-rise_a)
let delay_b_ps = 1e12*(fall_inj-rise_b)
let inj_high_drop = vcc_set-high_inj
let inj_swing_mv = 1e3*(high_inj-low_inj)
let disabled_diff_mv = 1e3*(off_n-off_p)
let disabled_ripple_mv = 1e3*(off_high-off_low)
let disabled_margin_mv = -1e3*off_high
let current_ua = -1e6*gate_icc
let inj_rise_ps = 1e12*(rise90-rise10)
let inj_fall_ps = 1e12*(fall10-fall90)
let vbc_gate_max = max(max(vbc_upper_max,vbc_lower_max),vbc_force_max)
let vbc_fwd_max = max(vbc_gate_max,vbc_interp_max)
let vce_max = max(max(max(vce_upper_max,vce_lower_max),max(vce_tail_max,vce_follow_max)),max(vce_force_max,vce_interp_max))
echo "pulse_width_ps = $&pulse_width_ps"
echo "pulse_cells = $&pulse_cells"
echo "delay_a_ps = $&delay_a_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "inj_high_drop = $&inj_high_drop"
echo "inj_swing_mv = $&inj_swing_mv"
echo "disabled_diff_mv = $&disabled_diff_mv"
echo "disabled_ripple_mv = $&disabled_ripple_mv"
echo "disabled_margin_mv = $&disabled_margin_mv"
echo "current_ua = $&current_ua"
echo "inj_rise_ps = $&inj_rise_ps"
echo "inj_fall_ps = $&inj_fall_ps"
echo "vce_max = $&vce_max"
echo "vbc_gate_max = $&vbc_gate_max"
echo "vbc_interp_max = $&vbc_interp_max"
echo "vbc_fwd_max = $&vbc_fwd_max"
.endc

.end
