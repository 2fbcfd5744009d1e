Charge pump net charge in lock, up/down matching over vctrl and preset to vmid
* MODELS
.param vdd=1.2 vcc=2.5
.include sg13g2_stdcell.spice
.include blocks/pfd.sp
.include blocks/charge_pump.sp
.include blocks/loop_filter.sp

.param period=2n cycles=13
* Each analysis carries only the part that it measures (0 static sweep, 1 locked runs, 2 preset), switched by
* alterparam and reset, because every pump and the PFD in every run took 10 minutes a deck.
.param part=0
* With locked=0 the deck stops after the static sweep. The cp_mismatch row at vdd 1.14 V reads nothing else.
.param locked=1

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmid vmid 0 0.6
Von on 0 {vdd}
Vlocked locked 0 {locked}

* DRIVERS
.subckt driver in out vdd
Xa in_n in vdd 0 sg13g2_inv_1
Xb out in_n vdd 0 sg13g2_inv_2
.ends

* STATIC MATCHING
* one pump held in up, one in down, both outputs forced to the same vctrl
.if (part == 0)
Vset vset 0 0.6
Vsense_up vset vctrl_up 0
Vsense_dn vset vctrl_dn 0
Iref_up vdd ibias_up 10u
Iref_dn vdd ibias_dn 10u
Xpump_up on 0 on vctrl_up vmid ibias_up vdd 0 charge_pump
Xpump_dn 0 on on vctrl_dn vmid ibias_dn vdd 0 charge_pump
.endif

* LOCKED PULSES
* One clock feeds ref and fb through equal drivers, so the PFD sees zero skew and gives up and dn pulses as wide as
* its own reset overlap. en is high from the start, so the replica filter holds no release step.
.if (part == 1)
Vclock clock 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period} {cycles})
Xref clock ref vdd driver
Xfb clock fb vdd driver
Xpfd ref fb on up dn vdd 0 pfd
Vlevel lock_level 0 0.6
Vsense lock_level vctrl_lock 0
Iref_lock vdd ibias_lock 10u
Xpump_lock up dn on vctrl_lock vmid ibias_lock vdd 0 charge_pump
Bboth both 0 v=min(v(up),v(dn))
* The retiming flops start released and the phase flops cleared, so that the first clock edge gives the first pulse
* pair. The operating point otherwise picks their state by the solver's path: KLU and Sparse started the pulses two
* cycles apart, which moved the window's charge by 0.01 ps.
.ic v(xpfd.xsync1.net6)=0 v(xpfd.xsync2.net6)=0 v(xpfd.xflop_up.net5)=0 v(xpfd.xflop_dn.net5)=0
.endif

* PRESET
* en low for 300 ns from vctrl 0.2 V, then released with the pump idle
* vctrl has settled within 11 uV of its 400 ns value by 250 ns at slow.
.if (part == 2)
Ven_preset en_preset_ideal 0 pwl(0 0 300n 0 301n {vdd})
Xen_preset en_preset_ideal en_preset vdd driver
Iref_preset vdd ibias_preset 10u
Xpump_preset 0 0 en_preset vctrl_preset vmid ibias_preset vdd 0 charge_pump
Xfilter vctrl_preset 0 loop_filter
.ic v(vctrl_preset)=0.2
.endif

.control
set num_threads=1
* KLU takes each operating point in a third of Sparse's time here.
option method=trap klu

* Vectors that outlive an analysis must be made before the first one, in the const plot.
compose levels values 0.35 0.415 0.5 0.61 0.7 0.808 0.85
compose lock_index values 1 3 5
let pump_current = levels*0
let worst = 0
let worst_offset = 0
let index = 0
let position = 0
let level = 0

* STATIC SWEEP
foreach tag 0p35 0p415 0p5 0p61 0p7 0p808 0p85
  let level = levels[index]
  alter vset dc=$&level
  op
  let iup = -i(vsense_up)
  let idn = i(vsense_dn)
  if iup < 50e-6 or idn < 50e-6
    echo "error: the pump gives $&iup up and $&idn down at vctrl $&level"
    quit 1
  end
  let pump_current[index] = (iup+idn)/2
  let mismatch = 200*(iup-idn)/(iup+idn)
  echo "iup_$tag = $&iup"
  echo "idn_$tag = $&idn"
  echo "mismatch_{$tag}_pct = $&mismatch"
  if abs(mismatch) > worst
    let worst = abs(mismatch)
  end
  let index = index+1
end
echo "cp_mismatch_pct = $&worst"
let full = -1
let full = v(locked)
if full < 0
  echo "error: the parameter locked was not read"
  quit 1
end
if full < 0.5
  shell python3 $ROOT/simrun/ngspice_cpu.py
  quit 0
end

* LOCKED RUNS
* at both ends and the middle of the vctrl range that the band search leaves for lock
* The net charge is a small difference of large switching charges. A 50 ps step limit reads it up to 5 ps off, so
* these runs hold the step to 5 ps.
alterparam part=1
reset
* Writing every node at every time point cost about a tenth of a run. A .save under .if holds in every part.
save v(up) v(dn) v(both) v(vdd) i(vsense)
let index = 0
foreach tag 0p415 0p61 0p808
  let position = lock_index[index]
  let level = levels[position]
  alter vlevel dc=$&level
  * Cycles 5 to 9 of the pulses. The dummy amplifier's loop still moves the charge of a cycle by about 0.01 ps
  * there, so the window is not moved earlier.
  tran 1p 20.5n 0 5p
  let supply = v(vdd)[0]
  let first = 10.5n
  let last = 20.5n
  let up_area = 1e30
  let dn_area = 1e30
  let overlap_area = 1e30
  let charge = 1e30
  meas tran up_area integ v(up) from=$&first to=$&last
  meas tran dn_area integ v(dn) from=$&first to=$&last
  meas tran overlap_area integ v(both) from=$&first to=$&last
  meas tran charge integ i(vsense) from=$&first to=$&last
  if up_area > 1e29 or dn_area > 1e29 or overlap_area > 1e29 or charge > 1e29
    echo "error: a measure of the locked run at $tag failed"
    quit 1
  end

  * as time at the pump current of the static sweep
  let current = pump_current[position]
  let up_ps = up_area/(supply*5)*1e12
  let dn_ps = dn_area/(supply*5)*1e12
  let overlap_ps = overlap_area/(supply*5)*1e12
  let offset = -charge/5/current*1e12
  echo "up_width_{$tag}_ps = $&up_ps"
  echo "dn_width_{$tag}_ps = $&dn_ps"
  echo "pfd_overlap_{$tag}_ps = $&overlap_ps"
  echo "offset_{$tag}_ps = $&offset"
  if abs(offset) > worst_offset
    let worst_offset = abs(offset)
  end
  let index = index+1
end
echo "cp_offset_ps = $&worst_offset"

* PRESET RUN
alterparam part=2
reset
delete all
save v(vctrl_preset)
tran 5p 500n 0 50p
let preset_level = 1e30
meas tran preset_level find v(vctrl_preset) at=300n
let held_level = 1e30
meas tran held_level find v(vctrl_preset) at=500n
if preset_level > 1e29 or held_level > 1e29
  echo "error: measure of the preset failed"
  quit 1
end
let preset_error_mv = (preset_level-0.6)*1000
let drift_mv = (held_level-preset_level)*1000
echo "preset_vctrl_v = $&preset_level"
echo "preset_error_mv = $&preset_error_mv"
echo "release_drift_mv = $&drift_mv"

* SIMULATOR CPU
* ngspice reports wall-clock analysis time only, so a script reads this process's own CPU from /proc.
shell python3 $ROOT/simrun/ngspice_cpu.py
.endc
.end
