cml_to_cmos delay, duty cycle and current at 500 and 750 MHz
* MODELS
.param vdd=1.2 vcc=2.5
.param itail=150u per_ref=2n per_mon=1.3333n
.csparam per_mon_set={per_mon}

.include blocks/cml_to_cmos.sp
.include blocks/tap_select.sp
.include blocks/tspc_stage.sp

* The npn13G2 self-heating node can go NaN in the first Newton step at the fast corner.
* A 100 MOhm shunt on every node lets gmin stepping recover.
.option rshunt=1e8

* SUPPLIES
* The converter has its own pair of supplies, so its current is measured alone.
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vcc_conv vcc_conv 0 {vcc}
Vdd_conv vdd_conv 0 {vdd}
Vsel sel 0 0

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

* DRIVER
* A tap selector drives the converter, as in the PFD paths. The source runs at 500 MHz first
* and is then altered to 750 MHz.
Vsrc_p unit_src_p 0 pulse(0 1 0.2n 20p 20p {per_ref/2-20p} {per_ref})
Bsrc_p src_p 0 V = v(vcc)-v(vsw)*(1-v(unit_src_p))
Vsrc_n unit_src_n 0 pulse(1 0 0.2n 20p 20p {per_ref/2-20p} {per_ref})
Bsrc_n src_n 0 V = v(vcc)-v(vsw)*(1-v(unit_src_n))
Rsrc_p src_p drive_p 50
Rsrc_n src_n drive_n 50
Xdrive drive_p drive_n vcc vcc sel in_p in_n tail load vcc vdd 0 tap_select

* CONVERTER
Xconv in_p in_n out vcc_conv vdd_conv 0 cml_to_cmos

* LOAD
* A TSPC stage and 5 fF of wire. Its clock input is heavier than the kit flip-flop's, which
* is one small inverter.
Xload out q q_n vdd 0 tspc_stage
Cwire out 0 5f

.control
set num_threads=1
option method=trap

* LOAD LINE
let load_set = -1
dc vload 0 1.8 0.01
let replica_drop = v(vcc)-v(replica)-v(vsw)
meas dc load_set when replica_drop=0 cross=1
if load_set < 0.05
  echo "cml_to_cmos bench: no load voltage gives the swing"
  quit 1
end
alter vload dc = $&load_set
foreach label 500 750
  if $label = 750
    let half_mon = per_mon_set/2-20p
    alter @vsrc_p[pulse] = [ 0 1 0.2n 20p 20p $&half_mon $&per_mon_set ]
    alter @vsrc_n[pulse] = [ 1 0 0.2n 20p 20p $&half_mon $&per_mon_set ]
  end
  tran 1p 10.3n

  let in_diff = v(in_p)-v(in_n)
  let half = 0.5*v(vdd)
  let vce_follow = v(vcc)-v(xconv.mid_p)

  * MEASURES
  let rise_in = -1
  let fall_in = -1
  let rise_out = -1
  let fall_out = -1
  let next_out = -1
  let icc = 1
  let idd = 1
  let vce_follow_max = -1
  meas tran rise_in when in_diff=0 rise=4
  meas tran fall_in when in_diff=0 fall=4
  meas tran rise_out when v(out)=half rise=4
  meas tran fall_out when v(out)=half fall=4
  meas tran next_out when v(out)=half rise=5
  meas tran icc avg i(vcc_conv) from=2.3n to=10.3n
  meas tran idd avg i(vdd_conv) from=2.3n to=10.3n
  meas tran vce_follow_max max vce_follow from=2n to=10.3n
  if rise_in < 0 or fall_in < 0 or rise_out < 0 or fall_out < 0 or next_out < 0 or vce_follow_max < 0 or icc > 0 or idd > 0
    echo "cml_to_cmos bench: a measure failed at {$label} MHz"
    quit 1
  end
  if rise_out < rise_in or fall_out < fall_in
    echo "cml_to_cmos bench: output edge before its input edge at {$label} MHz"
    quit 1
  end

  * FIGURES
  let delay_ps = 1e12*((rise_out-rise_in)+(fall_out-fall_in))/2
  let edge_skew_ps = 1e12*((rise_out-rise_in)-(fall_out-fall_in))
  let duty_pct = 100*(fall_out-rise_out)/(next_out-rise_out)
  let current_ua = -1e6*(icc+idd)
  let current_vcc_ua = -1e6*icc
  echo "delay_{$label}_ps = $&delay_ps"
  echo "edge_skew_{$label}_ps = $&edge_skew_ps"
  echo "duty_{$label}_pct = $&duty_pct"
  echo "current_{$label}_ua = $&current_ua"
  echo "current_vcc_{$label}_ua = $&current_vcc_ua"
  echo "vce_follow_max_{$label} = $&vce_follow_max"
end
.endc

.end
