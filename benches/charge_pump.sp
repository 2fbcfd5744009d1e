Charge pump up/down matching over vctrl and preset to vmid
* MODELS
.param vdd=1.2 vcc=2.5
.include sg13g2_stdcell.spice
.include blocks/charge_pump.sp
.include blocks/loop_filter.sp

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmid vmid 0 0.6
Von on 0 {vdd}

* STATIC MATCHING
* one pump held in up, one in down, both outputs forced to the same vctrl
Vset vset 0 0.6
Vsense_up vset vctrl_up 0
Vsense_dn vset vctrl_dn 0
Iref_up vdd ibias_up 10u
Iref_dn vdd ibias_dn 10u
Xpump_up on 0 on vctrl_up vmid ibias_up vdd 0 charge_pump
Xpump_dn 0 on on vctrl_dn vmid ibias_dn vdd 0 charge_pump

* PULSED MATCHING
* up and down pulse together for 300 ps each reference period, as in lock, for the first 60 ns
Vpulse pulse_raw 0 pulse(0 {vdd} 1n 30p 30p 270p 2n)
Bpulse pulse_ideal 0 v=(time < 60n) ? v(pulse_raw) : 0
Xpulse_a pulse_n pulse_ideal vdd 0 sg13g2_inv_1
Xpulse_b pulse pulse_n vdd 0 sg13g2_inv_2
Vsense_pulse vset vctrl_pulse 0
Iref_pulse vdd ibias_pulse 10u
Xpump_pulse pulse pulse on vctrl_pulse vmid ibias_pulse vdd 0 charge_pump

* PRESET
* en low for 400 ns from vctrl 0.2 V, then released with the pump idle
Ven en 0 pwl(0 0 400n 0 401n {vdd})
Iref_preset vdd ibias_preset 10u
Xpump_preset 0 0 en vctrl_preset vmid ibias_preset vdd 0 charge_pump
Xfilter vctrl_preset 0 loop_filter
.ic v(vctrl_preset)=0.2

.control
set num_threads=1
option method=trap
let worst = 0
compose levels values 0.35 0.45 0.55 0.65 0.75 0.85
let index = 0
foreach tag 0p35 0p45 0p55 0p65 0p75 0p85
  let level = levels[index]
  alter vset dc=$&level
  op
  let iup = -i(vsense_up)
  let idn = i(vsense_dn)
  let mismatch = 200*(iup-idn)/(iup+idn)
  echo "iup_$tag = $&iup"
  echo "idn_$tag = $&idn"
  echo "mismatch_{$tag}_pct = $&mismatch"
  if abs(mismatch) > worst
    let worst = abs(mismatch)
  end
  let index = index+1
end
echo "mismatch_max_pct = $&worst"

alter vset dc=0.6
tran 5p 600n 0 50p
let pulsed_current = 1
meas tran pulsed_current avg i(vsense_pulse) from=30n to=50n
let offset_ps = -pulsed_current*2n/100u*1e12
echo "pulsed_offset_ps = $&offset_ps"
let preset_level = -1
meas tran preset_level find v(vctrl_preset) at=400n
let preset_error_mv = (preset_level-0.6)*1000
echo "preset_vctrl_v = $&preset_level"
echo "preset_error_mv = $&preset_error_mv"
let held_level = -1
meas tran held_level find v(vctrl_preset) at=600n
let drift_mv = (held_level-preset_level)*1000
echo "release_drift_mv = $&drift_mv"
.endc
.end
