Tail DAC bench: line currents against band, vctrl and trim, fine range and pump current on the PTAT reference
* MODELS
.param vdd=1.2 vcc=2.5
.param band=0 trim=16 vc=0.6
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
.param t0={trim-2*floor(trim/2)} t1={floor(trim/2)-2*floor(trim/4)} t2={floor(trim/4)-2*floor(trim/8)} t3={floor(trim/8)-2*floor(trim/16)} t4={floor(trim/16)}
.include blocks/ptat_bias.sp
.include blocks/tail_dac.sp
.include blocks/loop_filter.sp

* SUPPLIES AND INPUTS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iin vcc iin 10u
Vctrl vctrl 0 {vc}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
Vb3 band3 0 {b3*vdd}
Vt0 trim0 0 {t0*vdd}
Vt1 trim1 0 {t1*vdd}
Vt2 trim2 0 {t2*vdd}
Vt3 trim3 0 {t3*vdd}
Vt4 trim4 0 {t4*vdd}

* DAC ON A FIXED 10 UA REFERENCE
* Its own vcc source gives its power.
Vccd vccd 0 {vcc}
Xdac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iin tail_line ring_line aux_line feed_t feed_r
+ vccd vdd 0 tail_dac

* DAC ON THE BIAS BLOCK
* The pump's reference diode loads icp.
Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias
Vmicp icp icpd 0
XMicp icpd icpd 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=2
Xdacb band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iu tail_b ring_b aux_b feed_b feed_b
+ vcc vdd 0 tail_dac

* PROBE UNITS
* One measured tail unit per line, collector at 0.8 V as in a delay cell.
Vcol col 0 0.8
XQt ct tail_line et 0 npn13G2 Nx=1
XRt et 0 0 rppd w=1u l=3.6u
Vmt col ct 0
XQr cr ring_line er 0 npn13G2 Nx=1
XRr er 0 0 rppd w=1u l=3.6u
Vmr col cr 0
XQa ca aux_line ea 0 npn13G2 Nx=1
XRa ea 0 0 rppd w=1u l=3.6u
Vma col ca 0
XQb cb tail_b eb 0 npn13G2 Nx=1
XRb eb 0 0 rppd w=1u l=3.6u
Vmb col cb 0

* REPLICA FEEDS
* One V_BE under vcc, where a replica's signal device holds them.
Vfeed feed 0 {vcc-0.85}
Vmft feed feed_t 0
Vmfr feed feed_r 0
Vmfb feed feed_b 0

* LINE LOADS
XLt col tail_line elt 0 npn13G2 Nx=1 m=48
XLtr elt 0 0 rppd w=1u l=3.6u m=48
XLr col ring_line elr 0 npn13G2 Nx=1 m=4
XLrr elr 0 0 rppd w=1u l=3.6u m=4
XLa col aux_line ela 0 npn13G2 Nx=1 m=39
XLar ela 0 0 rppd w=1u l=3.6u m=39
XLb col tail_b elb 0 npn13G2 Nx=1 m=49
XLbr elb 0 0 rppd w=1u l=3.6u m=49
XLrb col ring_b elrb 0 npn13G2 Nx=1 m=6
XLrbr elrb 0 0 rppd w=1u l=3.6u m=6
XLab col aux_b elab 0 npn13G2 Nx=1 m=40
XLabr elab 0 0 rppd w=1u l=3.6u m=40

* LOOP FILTER ALONE
* Its capacitance at the corner enters the bandwidth estimate.
Vlf lf 0 dc 0 ac 1
Xlf lf 0 loop_filter

.control
set num_threads=1
option method=trap

* VCDL CURRENT AGAINST BAND AND VCTRL
alterparam vc=0.35
foreach b 0 7 15
  alterparam band=$b
  reset
  op
  let i_ua = i(vmt)*1e6
  echo "i_vcdl_v035_b$b = $&i_ua"
end
alterparam vc=0.6
foreach b 0 7 15
  alterparam band=$b
  reset
  op
  let i_ua = i(vmt)*1e6
  echo "i_vcdl_v060_b$b = $&i_ua"
end
alterparam vc=0.85
foreach b 0 7 15
  alterparam band=$b
  reset
  op
  let i_ua = i(vmt)*1e6
  echo "i_vcdl_v085_b$b = $&i_ua"
end

* RING RATIO AGAINST TRIM
alterparam band=7
alterparam vc=0.6
alterparam trim=0
reset
op
let r = i(vmr)/i(vmt)
set r0 = $&r
alterparam trim=31
reset
op
let r = i(vmr)/i(vmt)
set r31 = $&r
alterparam trim=16
reset
op
let r16 = i(vmr)/i(vmt)
let r0 = $r0
let r31 = $r31
echo "ring_ratio_t0 = $&r0"
echo "ring_ratio_t16 = $&r16"
echo "ring_ratio_t31 = $&r31"
let step_pct = 100*(r31-r0)/31/r16
let up_pct = 100*(r31/r16-1)
let down_pct = 100*(1-r0/r16)
echo "trim_step_pct = $&step_pct"
echo "trim_up_pct = $&up_pct"
echo "trim_down_pct = $&down_pct"

* AUX LINE, HEADROOM AND POWER AT BAND 7, TRIM 16
let i_aux = i(vma)*1e6
let vce_ref = v(xdac.ct) - v(xdac.et)
let vce_ring_ref = v(xdac.cg) - v(xdac.eg)
let vce_aux_ref = v(xdac.ca) - v(xdac.ea)
let vce_gain_cell = v(xdac.po) - v(xdac.ge)
let vbc_gain_cell = v(xdac.ga) - v(xdac.po)
let vsd_tail_out = v(vcc) - v(xdac.xt)
let p_mw = -i(vccd)*v(vccd)*1e3
echo "i_aux_ua = $&i_aux"
echo "vce_ref_v = $&vce_ref"
echo "vce_ring_ref_v = $&vce_ring_ref"
echo "vce_aux_ref_v = $&vce_aux_ref"
echo "vce_gain_cell_v = $&vce_gain_cell"
echo "vbc_gain_cell_v = $&vbc_gain_cell"
echo "vsd_tail_out_v = $&vsd_tail_out"
echo "dac_power_mw = $&p_mw"

* FINE RANGE AT THE CORNER
* Smaller of the reach up and down over 0.35 to 0.85 V, worst of bands 0, 7 and 15. Each analysis opens a new
* plot, so values carried between analyses are kept as variables.
set worst = 1e3
foreach b 0 7 15
  alterparam band=$b
  reset
  dc vctrl 0.35 0.85 0.25
  let i_low = i(vmb)[0]
  let i_mid = i(vmb)[1]
  let i_high = i(vmb)[2]
  if i_mid < 20u
    echo "error: the DAC on the bias block gives $&i_mid at band $b"
    quit 1
  end
  let up = 100*(i_high/i_mid - 1)
  let down = 100*(1 - i_low/i_mid)
  echo "fine_up_b{$b}_pct = $&up"
  echo "fine_down_b{$b}_pct = $&down"
  let reach = $worst
  if up < reach
    let reach = up
  end
  if down < reach
    let reach = down
  end
  set worst = "$&reach"
end
echo "fine_range_pct = $worst"

* SLOPE AND PUMP CURRENT AT VMID, BAND 7
alterparam band=7
reset
dc vctrl 0.59 0.61 0.02
let slope = (i(vmb)[1] - i(vmb)[0])/0.02/(0.5*(i(vmb)[1] + i(vmb)[0]))
let icp_a = 0.5*(i(vmicp)[0] + i(vmicp)[1])
let icp_ua = icp_a*1e6
echo "fine_slope_per_v = $&slope"
echo "icp_ua = $&icp_ua"
if icp_a < 1u
  echo "error: no pump current"
  quit 1
end
set slope = "$&slope"
set icp_a = "$&icp_a"

* DLL BANDWIDTH ESTIMATE
* I_cp = 10 icp in the pump, K_vcdl = T_ref times the relative slope, correction a cycle I_cp K_vcdl / C.
ac lin 1 1meg 1meg
let c_lf = abs(i(vlf))/(2*pi*1e6)
let c_lf_pf = c_lf*1e12
let correction = 10*$icp_a*2e-9*$slope/c_lf
let bandwidth_mhz = correction*500/(2*pi)
echo "loop_filter_pf = $&c_lf_pf"
echo "dll_correction = $&correction"
echo "dll_bandwidth_est_mhz = $&bandwidth_mhz"
set c_lf = "$&c_lf"

* FINE RANGE AND PUMP CURRENT AGAINST TEMPERATURE
* Worst of bands 0, 7 and 15 at -40, 27 and 125 C. The temperature is set after each reset, which restores
* the corner's own.
foreach t -40 27 125
  set tag = room
  if $t < 0
    set tag = cold
  end
  if $t > 100
    set tag = hot
  end
  set worst = 1e3
  foreach b 0 7 15
    alterparam band=$b
    reset
    set temp = $t
    dc vctrl 0.35 0.85 0.25
    let up = 100*(i(vmb)[2]/i(vmb)[1] - 1)
    let down = 100*(1 - i(vmb)[0]/i(vmb)[1])
    let reach = $worst
    if up < reach
      let reach = up
    end
    if down < reach
      let reach = down
    end
    set worst = "$&reach"
    if $b = 7
      let icp_t = 1e6*i(vmicp)[1]
      let slope_t = (i(vmb)[2] - i(vmb)[0])/0.5/i(vmb)[1]
      let bandwidth_t = 10*i(vmicp)[1]*2e-9*slope_t/$c_lf*500/(2*pi)
      set icp_t = "$&icp_t"
      set bandwidth_t = "$&bandwidth_t"
    end
  end
  echo "fine_range_{$tag}_pct = $worst"
  echo "icp_{$tag}_ua = $icp_t"
  echo "dll_bandwidth_{$tag}_est_mhz = $bandwidth_t"
end

* SIMULATOR CPU
shell python3 $ROOT/simrun/ngspice_cpu.py
.endc
.end
