Tail DAC bench: line currents against band, vctrl and trim
* MODELS
.param vdd=1.2 vcc=2.5
.param band=0 trim=16 vc=0.6
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
.param t0={trim-2*floor(trim/2)} t1={floor(trim/2)-2*floor(trim/4)} t2={floor(trim/4)-2*floor(trim/8)} t3={floor(trim/8)-2*floor(trim/16)} t4={floor(trim/16)}
.include blocks/tail_dac.sp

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
Xdac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iin tail_line ring_line aux_line vcc vdd 0 tail_dac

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

* LINE LOADS
XLt col tail_line elt 0 npn13G2 Nx=1 m=49
XLtr elt 0 0 rppd w=1u l=3.6u m=49
XLr col ring_line elr 0 npn13G2 Nx=1 m=5
XLrr elr 0 0 rppd w=1u l=3.6u m=5
XLa col aux_line ela 0 npn13G2 Nx=1 m=39
XLar ela 0 0 rppd w=1u l=3.6u m=39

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
let vsd_tail_out = v(vcc) - v(xdac.xt)
let p_mw = -i(vcc)*v(vcc)*1e3
echo "i_aux_ua = $&i_aux"
echo "vce_ref_v = $&vce_ref"
echo "vce_ring_ref_v = $&vce_ring_ref"
echo "vce_aux_ref_v = $&vce_aux_ref"
echo "vsd_tail_out_v = $&vsd_tail_out"
echo "dac_power_mw = $&p_mw"
.endc
.end
