vctrl step bench: line currents and cell delay against time after a 5 mV step, bands 0 and 12
* MODELS
.param vdd=1.2 vcc=2.5
.param band=0 trim=16 vstep=5m
* KLU takes about an eighth off the deck's CPU against the default SPARSE solver. It breaks .noise, which this deck
* does not run.
.option klu
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
.param t0={trim-2*floor(trim/2)} t1={floor(trim/2)-2*floor(trim/4)} t2={floor(trim/4)-2*floor(trim/8)} t3={floor(trim/8)-2*floor(trim/16)} t4={floor(trim/16)}
.include blocks/ptat_bias.sp
.include blocks/tail_dac.sp
.include blocks/loop_filter.sp
.include blocks/replica_bias.sp
.include blocks/delay_cell.sp

* STATIC CELL GROUP
* A copy of delay_cell with every device multiplied by n, so that cells that only load a line are one set of nodes.
* With 44 separate cells the operating points and transients took most of the deck's CPU. A test holds the copy equal
* to blocks/delay_cell.sp, and it takes one mismatch draw, which suits corner runs only.
.subckt static_cells in_p in_n out_p out_n inj_p inj_n tail load vcc gnd n=1
XMload_p1 out_p load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2 m={n}
XMload_p2 out_p load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2 m={n}
XMload_p3 out_p load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2 m={n}
XMload_n1 out_n load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2 m={n}
XMload_n2 out_n load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2 m={n}
XMload_n3 out_n load vcc vcc sg13_hv_pmos w=3u l=0.4u ng=2 m={n}
XCdelay_p out_p vcc cap_cmim w=2.95u l=2.95u m={n}
XCdelay_n out_n vcc cap_cmim w=2.95u l=2.95u m={n}
XQsig_p out_n in_p emit gnd npn13G2 Nx=1 m={n}
XQsig_n out_p in_n emit gnd npn13G2 Nx=1 m={n}
XQinj_on out_n vcc inject gnd npn13G2 Nx=1 m={n}
XQinj_off out_p vcc vcc gnd npn13G2 Nx=1 m={n}
XQsteer_inj inject inj_p common gnd npn13G2 Nx=1 m={n}
XQsteer_sig emit inj_p common gnd npn13G2 Nx=1 m={n}
XQsteer_n emit inj_n common gnd npn13G2 Nx=1 m={2*n}
XQtail common tail degen gnd npn13G2 Nx=1 m={n}
XRdegen degen gnd gnd rppd w=1u l=3.6u m={n}
.ends static_cells

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Xbias iu icp vmid vlo vhi swref vcc vdd 0 ptat_bias
XMicp icp icp 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=2

* VCTRL
* A 100 ps edge through 50 ohm into the loop filter, so the filter node settles in 0.1 ns.
Vstep vs 0 pwl(0 0.6 20n 0.6 20.1n {0.6+vstep})
Rs vs vctrl 50
Xlf vctrl 0 loop_filter

* CODES
Vb0 b0s 0 {b0*vdd}
Vb1 b1s 0 {b1*vdd}
Vb2 b2s 0 {b2*vdd}
Vb3 b3s 0 {b3*vdd}
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k
Vt0 trim0 0 {t0*vdd}
Vt1 trim1 0 {t1*vdd}
Vt2 trim2 0 {t2*vdd}
Vt3 trim3 0 {t3*vdd}
Vt4 trim4 0 {t4*vdd}
Xdac band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vctrl iu tail_line ring_line aux_line tail_feed ring_feed
+ vcc vdd 0 tail_dac

* LINE LOADS
* Static cells with their replicas, so the load gate answers the current step as in the VCDL: 45 cells on the tail
* line (the measured cell and a group of 44), the ring's three on the ring line. A measured unit on each line has its
* collector at 0.8 V.
Xrepv tail_line tail_feed load_v son soff swref vcc 0 replica_bias
Xrepr ring_line ring_feed load_r son_r soff_r swref vcc 0 replica_bias
Vinp inp 0 {vcc}
Vinn inn 0 {vcc-0.3}
Xc0 inp inn op0 on0 soff son tail_line load_v vcc 0 delay_cell
Xcs inp inn ops ons soff son tail_line load_v vcc 0 static_cells n=44
Xrs inp inn rps rns soff_r son_r ring_line load_r vcc 0 static_cells n=3
Vcol col 0 0.8
XQt ct tail_line et 0 npn13G2 Nx=1
XRt et 0 0 rppd w=1u l=3.6u
Vmt col ct 0
XQr cr ring_line er 0 npn13G2 Nx=1
XRr er 0 0 rppd w=1u l=3.6u
Vmr col cr 0
XLa col aux_line ela 0 npn13G2 Nx=1 m=36
XLar ela 0 0 rppd w=1u l=3.6u m=36

.control
set num_threads=1
option method=trap
set worst_tau = 0
set worst_rise = 0
set worst_over = 0
set worst_ring_tau = 0
set worst_ratio = 1
set worst_delay_tau = 0
set worst_delay_over = 0

* Band 12 is the slow corner's code at 3 GHz. At band 15 and 125 C the load gate reaches ground and the replica
* no longer holds the swing, so that band is left to the cell bench.
foreach b 0 12
  alterparam band=$b
  reset

* STATIC SLOPE
  dc vstep 0.6 0.605 0.005
  let static = (i(vmt)[1]/i(vmt)[0] - 1)/0.005
  set static = "$&static"

* STEP
* The cell delay goes as swing over tail current, so a static cell's swing over the probe unit's current stands in
* for it. The swing follows the current at once and the replica brings it back, so the proxy first moves the wrong way.
* A 50 ps step limit keeps the wrong-way peak within 1 % of its value at 20 ps, and 100 ps did not.
  tran 50p 120n
  let it = i(vmt)
  let ir = i(vmr)
  let proxy = (v(op0) - v(on0))/i(vmt)
  meas tran i0 avg it from=15n to=20n
  meas tran i1 avg it from=110n to=120n
  meas tran r0 avg ir from=15n to=20n
  meas tran r1 avg ir from=110n to=120n
  meas tran v0 avg v(vctrl) from=15n to=20n
  meas tran v1 avg v(vctrl) from=110n to=120n
  let d = i1 - i0
  let dr = r1 - r0
  if d < 1e-9 or dr < 1e-9
    echo "error: the line currents did not rise after the vctrl step at band $b"
    quit 1
  end
  let l10 = i0 + 0.1*d
  let l63 = i0 + 0.632*d
  let l90 = i0 + 0.9*d
  let l63r = r0 + 0.632*dr
  meas tran t10 when it=l10 rise=1 from=20n
  meas tran t63 when it=l63 rise=1 from=20n
  meas tran t90 when it=l90 rise=1 from=20n
  meas tran t63r when ir=l63r rise=1 from=20n
  meas tran imax max it from=20n to=120n
  meas tran p0 avg proxy from=15n to=20n
  meas tran p1 avg proxy from=110n to=120n
  let dp = p1 - p0
  if dp > -1e-3
    echo "error: the delay proxy did not fall after the vctrl step at band $b"
    quit 1
  end
  let l63p = p0 + 0.632*dp
  meas tran t63p when proxy=l63p fall=1 from=20n
  meas tran pmin min proxy from=20n to=120n
  meas tran pmax max proxy from=20n to=120n
  if t63p > 1 or pmin > 1e9 or pmax > 1e9
    echo "error: a delay proxy measure failed at band $b"
    quit 1
  end
  if t10 > 1 or t63 > 1 or t90 > 1 or t63r > 1 or imax > 1
    echo "error: a step measure failed at band $b"
    quit 1
  end

  let tau = (t63 - 20.05n)*1e9
  let rise = (t90 - t10)*1e9
  let over = 100*(imax - i1)/d
  let tau_ring = (t63r - 20.05n)*1e9
  let gain = (i1/i0 - 1)/(v1 - v0)
  let ratio = gain/$static
  echo "vctrl_step_b{$b}_tau_ns = $&tau"
  echo "vctrl_step_b{$b}_rise_ns = $&rise"
  echo "vctrl_step_b{$b}_overshoot_pct = $&over"
  echo "vctrl_step_b{$b}_ring_tau_ns = $&tau_ring"
  echo "vctrl_step_b{$b}_gain_per_v = $&gain"
  echo "vctrl_step_b{$b}_settled_ratio = $&ratio"
  let delay_tau = (t63p - 20.05n)*1e9
  let delay_over = 100*(p1 - pmin)/(p0 - p1)
  let delay_wrong = 100*(pmax - p0)/(p0 - p1)
  let delay_gain = (p1/p0 - 1)/(v1 - v0)
  echo "vctrl_step_b{$b}_delay_tau_ns = $&delay_tau"
  echo "vctrl_step_b{$b}_delay_overshoot_pct = $&delay_over"
  echo "vctrl_step_b{$b}_delay_wrong_way_pct = $&delay_wrong"
  echo "vctrl_step_b{$b}_delay_gain_per_v = $&delay_gain"

* WORST OF THE BANDS
  let worst = $worst_tau
  if tau > worst
    let worst = tau
  end
  set worst_tau = "$&worst"
  let worst = $worst_rise
  if rise > worst
    let worst = rise
  end
  set worst_rise = "$&worst"
  let worst = $worst_over
  if over > worst
    let worst = over
  end
  set worst_over = "$&worst"
  let worst = $worst_ring_tau
  if tau_ring > worst
    let worst = tau_ring
  end
  set worst_ring_tau = "$&worst"
  let worst = $worst_ratio
  if abs(ratio - 1) > abs(worst - 1)
    let worst = ratio
  end
  set worst_ratio = "$&worst"
  let worst = $worst_delay_tau
  if delay_tau > worst
    let worst = delay_tau
  end
  set worst_delay_tau = "$&worst"
  let worst = $worst_delay_over
  if delay_over > worst
    let worst = delay_over
  end
  set worst_delay_over = "$&worst"
end

echo "vctrl_step_tau_ns = $worst_tau"
echo "vctrl_step_rise_ns = $worst_rise"
echo "vctrl_step_overshoot_pct = $worst_over"
echo "vctrl_step_ring_tau_ns = $worst_ring_tau"
echo "vctrl_step_settled_ratio = $worst_ratio"
echo "vctrl_step_delay_tau_ns = $worst_delay_tau"
echo "vctrl_step_delay_overshoot_pct = $worst_delay_over"

* SIMULATOR CPU
shell python3 $ROOT/simrun/ngspice_cpu.py
.endc
.end
