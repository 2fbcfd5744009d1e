Delay cell: VCDL delay, ring frequency, ring/VCDL ratio and device rules
* MODELS
.param vdd=1.2 vcc=2.5
.include blocks/delay_cell.sp
.include blocks/replica_bias.sp

* SUPPLY AND BIAS
vcc vcc 0 {vcc}
vswref swref vcc -0.3
itail vcc tail 150u
XQdiode tail tail tail_degen 0 npn13G2 Nx=1
XRdiode tail_degen 0 0 rppd w=1u l=3.6u
Xreplica tail load son soff swref vcc 0 replica_bias
* rest of the 45 cells on the load line
Cline load 0 1p

* VCDL CHAIN
vsource_p source_p 0 pulse({vcc-0.3} {vcc} 0.2n 50p 50p 0.45n 1n)
vsource_n source_n 0 pulse({vcc} {vcc-0.3} 0.2n 50p 50p 0.45n 1n)
Rsource_p source_p c0p 50
Rsource_n source_n c0n 50
Xc1 c0p c0n c1p c1n soff son tail load vcc 0 delay_cell
Xc2 c1p c1n c2p c2n soff son tail load vcc 0 delay_cell
Xc3 c2p c2n c3p c3n soff son tail load vcc 0 delay_cell
Xc4 c3p c3n c4p c4n soff son tail load vcc 0 delay_cell

* RING
Xr1 r3n r3p r1p r1n soff son tail load vcc 0 delay_cell
Xr2 r1p r1n r2p r2n soff son tail load vcc 0 delay_cell
Xr3 r2p r2n r3p r3n soff son tail load vcc 0 delay_cell
.ic v(r1p)={vcc} v(r1n)={vcc-0.3}

* OUTPUT LOADS
* A delay cell stands in for each tap input; wire is 5 fF per side.
Xtap_c1 c1p c1n t1p t1n soff son tail load vcc 0 delay_cell
Xtap_c2 c2p c2n t2p t2n soff son tail load vcc 0 delay_cell
Xtap_c3 c3p c3n t3p t3n soff son tail load vcc 0 delay_cell
Xtap_r1 r1p r1n u1p u1n soff son tail load vcc 0 delay_cell
Xtap_r2 r2p r2n u2p u2n soff son tail load vcc 0 delay_cell
Xtap_r3 r3p r3n u3p u3n soff son tail load vcc 0 delay_cell
Cwire_c1p c1p 0 5f
Cwire_c1n c1n 0 5f
Cwire_c2p c2p 0 5f
Cwire_c2n c2n 0 5f
Cwire_c3p c3p 0 5f
Cwire_c3n c3n 0 5f
Cwire_r1p r1p 0 5f
Cwire_r1n r1n 0 5f
Cwire_r2p r2p 0 5f
Cwire_r2n r2n 0 5f
Cwire_r3p r3p 0 5f
Cwire_r3n r3n 0 5f

* START POINT
* Nodesets near the solution; with self-heating the plain operating point diverges away from 27 C.
.nodeset v(xc1.emit)={vcc-0.8} v(xc1.common)=0.8 v(xc1.degen)=0.1 v(xc1.inject)={vcc-0.6}
.nodeset v(xc2.emit)={vcc-0.8} v(xc2.common)=0.8 v(xc2.degen)=0.1 v(xc2.inject)={vcc-0.6}
.nodeset v(xc3.emit)={vcc-0.8} v(xc3.common)=0.8 v(xc3.degen)=0.1 v(xc3.inject)={vcc-0.6}
.nodeset v(xc4.emit)={vcc-0.8} v(xc4.common)=0.8 v(xc4.degen)=0.1 v(xc4.inject)={vcc-0.6}
.nodeset v(xr1.emit)={vcc-0.8} v(xr1.common)=0.8 v(xr1.degen)=0.1 v(xr1.inject)={vcc-0.6}
.nodeset v(xr2.emit)={vcc-0.8} v(xr2.common)=0.8 v(xr2.degen)=0.1 v(xr2.inject)={vcc-0.6}
.nodeset v(xr3.emit)={vcc-0.8} v(xr3.common)=0.8 v(xr3.degen)=0.1 v(xr3.inject)={vcc-0.6}
.nodeset v(xtap_c1.emit)={vcc-0.8} v(xtap_c1.common)=0.8 v(xtap_c1.degen)=0.1 v(xtap_c1.inject)={vcc-0.6}
.nodeset v(xtap_c2.emit)={vcc-0.8} v(xtap_c2.common)=0.8 v(xtap_c2.degen)=0.1 v(xtap_c2.inject)={vcc-0.6}
.nodeset v(xtap_c3.emit)={vcc-0.8} v(xtap_c3.common)=0.8 v(xtap_c3.degen)=0.1 v(xtap_c3.inject)={vcc-0.6}
.nodeset v(xtap_r1.emit)={vcc-0.8} v(xtap_r1.common)=0.8 v(xtap_r1.degen)=0.1 v(xtap_r1.inject)={vcc-0.6}
.nodeset v(xtap_r2.emit)={vcc-0.8} v(xtap_r2.common)=0.8 v(xtap_r2.degen)=0.1 v(xtap_r2.inject)={vcc-0.6}
.nodeset v(xtap_r3.emit)={vcc-0.8} v(xtap_r3.common)=0.8 v(xtap_r3.degen)=0.1 v(xtap_r3.inject)={vcc-0.6}
.nodeset v(c1p)={vcc-0.15} v(c1n)={vcc-0.15} v(c2p)={vcc-0.15} v(c2n)={vcc-0.15} v(c3p)={vcc-0.15} v(c3n)={vcc-0.15} v(c4p)={vcc-0.15} v(c4n)={vcc-0.15} v(r1p)={vcc-0.15} v(r1n)={vcc-0.15} v(r2p)={vcc-0.15} v(r2n)={vcc-0.15} v(r3p)={vcc-0.15} v(r3n)={vcc-0.15} v(t1p)={vcc-0.15} v(t1n)={vcc-0.15} v(t2p)={vcc-0.15} v(t2n)={vcc-0.15} v(t3p)={vcc-0.15} v(t3n)={vcc-0.15} v(u1p)={vcc-0.15} v(u1n)={vcc-0.15} v(u2p)={vcc-0.15} v(u2n)={vcc-0.15} v(u3p)={vcc-0.15} v(u3n)={vcc-0.15}
.nodeset v(load)=0.9 v(son)={vcc-0.75} v(soff)={vcc-1.05} v(tail)=0.85

.control
set num_threads=1
option method=trap
option klu

* SWEEP SETTINGS
* Vectors live in the const plot; each run's plot is destroyed after its figures are copied out.
compose currents values 80u 100u 150u 200u 250u
let temps = vector(3)
let temps[0] = 27
let temps[1] = -40
let temps[2] = 125
let n = length(currents)
let jobs = n + length(temps)
let delays = currents * 0
let freqs = currents * 0
let hot_cold = temps * 0
let vce_max = 0
let vbc_fwd_max = 0
let duty_pct = 0
let i_ring_3g0 = 0
let job = 0

while job < jobs
  if job < n
    let now = currents[$&job]
    let celsius = 27
  else
    let slot = job - n
    let now = i_ring_3g0
    let celsius = temps[$&slot]
  end
  let delay = 0
  let period = 0
  let ratio = 0
  let duty = 0
  let worst_vce = 0
  let worst_vbc = 0
  let swref_dc = -0.3 * (celsius + 273.15) / 300.15
  alter @itail[dc] = $&now
  alter @vswref[dc] = $&swref_dc
  option temp = $&celsius
  tran 1p 3n

* CHAIN DELAY
  let d2 = v(c2p) - v(c2n)
  let d3 = v(c3p) - v(c3n)
  meas tran in_rise when d2=0 rise=1
  meas tran out_rise when d3=0 rise=1
  meas tran in_fall when d2=0 fall=1
  meas tran out_fall when d3=0 fall=1
  let delay = ((out_rise - in_rise) + (out_fall - in_fall)) / 2

* RING PERIOD AND DUTY
* Three periods after start-up, so a 2 GHz ring at 125 C still fits in the run.
  let dr = v(r1p) - v(r1n)
  meas tran ring_a when dr=0 rise=1 td=1n
  meas tran ring_fall when dr=0 fall=1 td=1n
  meas tran ring_b when dr=0 rise=4 td=1n
  let period = (ring_b - ring_a) / 3
  let ratio = period / (6 * delay)
  let high = ring_fall - ring_a
  if high < 0
    let high = high + period
  end
  let duty = 100 * high / period

* DEVICE RULES
    let vce = v(r1n)-v(xr1.emit)
    let vce = (vce + (v(r1p)-v(xr1.emit)) + abs(vce - (v(r1p)-v(xr1.emit)))) / 2
    let vce = (vce + (v(r1n)-v(xr1.inject)) + abs(vce - (v(r1n)-v(xr1.inject)))) / 2
    let vce = (vce + (v(r1p)-v(xr1.inject)) + abs(vce - (v(r1p)-v(xr1.inject)))) / 2
    let vce = (vce + (v(xr1.inject)-v(xr1.common)) + abs(vce - (v(xr1.inject)-v(xr1.common)))) / 2
    let vce = (vce + (v(xr1.emit)-v(xr1.common)) + abs(vce - (v(xr1.emit)-v(xr1.common)))) / 2
    let vce = (vce + (v(xr1.common)-v(xr1.degen)) + abs(vce - (v(xr1.common)-v(xr1.degen)))) / 2
    let vce = (vce + (v(c3n)-v(xc3.emit)) + abs(vce - (v(c3n)-v(xc3.emit)))) / 2
    let vce = (vce + (v(c3p)-v(xc3.emit)) + abs(vce - (v(c3p)-v(xc3.emit)))) / 2
    let vce = (vce + (v(c3n)-v(xc3.inject)) + abs(vce - (v(c3n)-v(xc3.inject)))) / 2
    let vce = (vce + (v(c3p)-v(xc3.inject)) + abs(vce - (v(c3p)-v(xc3.inject)))) / 2
    let vce = (vce + (v(xc3.inject)-v(xc3.common)) + abs(vce - (v(xc3.inject)-v(xc3.common)))) / 2
    let vce = (vce + (v(xc3.emit)-v(xc3.common)) + abs(vce - (v(xc3.emit)-v(xc3.common)))) / 2
    let vce = (vce + (v(xc3.common)-v(xc3.degen)) + abs(vce - (v(xc3.common)-v(xc3.degen)))) / 2

    let vbc = v(r3n)-v(r1n)
    let vbc = (vbc + (v(r3p)-v(r1p)) + abs(vbc - (v(r3p)-v(r1p)))) / 2
    let vbc = (vbc + (v(vcc)-v(r1n)) + abs(vbc - (v(vcc)-v(r1n)))) / 2
    let vbc = (vbc + (v(xr1.inject)-v(r1p)) + abs(vbc - (v(xr1.inject)-v(r1p)))) / 2
    let vbc = (vbc + (v(soff)-v(xr1.inject)) + abs(vbc - (v(soff)-v(xr1.inject)))) / 2
    let vbc = (vbc + (v(soff)-v(xr1.emit)) + abs(vbc - (v(soff)-v(xr1.emit)))) / 2
    let vbc = (vbc + (v(son)-v(xr1.emit)) + abs(vbc - (v(son)-v(xr1.emit)))) / 2
    let vbc = (vbc + (v(tail)-v(xr1.common)) + abs(vbc - (v(tail)-v(xr1.common)))) / 2
    let vbc = (vbc + (v(c2p)-v(c3n)) + abs(vbc - (v(c2p)-v(c3n)))) / 2
    let vbc = (vbc + (v(c2n)-v(c3p)) + abs(vbc - (v(c2n)-v(c3p)))) / 2
    let vbc = (vbc + (v(vcc)-v(c3n)) + abs(vbc - (v(vcc)-v(c3n)))) / 2
    let vbc = (vbc + (v(xc3.inject)-v(c3p)) + abs(vbc - (v(xc3.inject)-v(c3p)))) / 2
    let vbc = (vbc + (v(soff)-v(xc3.inject)) + abs(vbc - (v(soff)-v(xc3.inject)))) / 2
    let vbc = (vbc + (v(soff)-v(xc3.emit)) + abs(vbc - (v(soff)-v(xc3.emit)))) / 2
    let vbc = (vbc + (v(son)-v(xc3.emit)) + abs(vbc - (v(son)-v(xc3.emit)))) / 2
    let vbc = (vbc + (v(tail)-v(xc3.common)) + abs(vbc - (v(tail)-v(xc3.common)))) / 2
  meas tran worst_vce max vce from=1n to=3n
  meas tran worst_vbc max vbc from=1n to=3n

* COPY OUT
  set run_delay = "$&delay"
  set run_period = "$&period"
  set run_ratio = "$&ratio"
  set run_duty = "$&duty"
  set run_vce = "$&worst_vce"
  set run_vbc = "$&worst_vbc"
  setplot const
  destroy all
  let delay_ps = $run_delay * 1e12
  let ring_ghz = 1e-9 / ($run_period + 1e-30)
  let ratio = $run_ratio
  let iu = now * 1e6
  if $run_period = 0
    echo "failed_run_$&iu = $&celsius"
  end
  if $run_vce > vce_max
    let vce_max = $run_vce
  end
  if $run_vbc > vbc_fwd_max
    let vbc_fwd_max = $run_vbc
  end
  if job < n
    let delays[job] = $run_delay
    let freqs[job] = 1 / $run_period
    let duty_pct = $run_duty
    echo "delay_ps_$&iu = $&delay_ps"
    echo "ring_ghz_$&iu = $&ring_ghz"
    echo "ratio_$&iu = $&ratio"
  else
    let hot_cold[slot] = ratio
    echo "delay_ps_3g0_$&celsius = $&delay_ps"
    echo "ring_ghz_3g0_$&celsius = $&ring_ghz"
    echo "ratio_3g0_$&celsius = $&ratio"
  end

* CURRENT FOR 3.0 GHZ
  if job = n - 1
    let lf = ln(freqs)
    let li = ln(currents)
    let k = 0
    while k < n - 2
      let next = k + 1
      if freqs[$&next] < 3e9
        let k = k + 1
      else
        break
      end
    end
    let next = k + 1
    let i_ring_3g0 = exp(li[$&k] + (ln(3e9) - lf[$&k]) * (li[$&next] - li[$&k]) / (lf[$&next] - lf[$&k]))
  end
  let job = job + 1
end

* INTERPOLATED CURRENTS
* Log-log between the two sweep points around the target, extrapolated from the end pair outside the sweep.
let ld = ln(delays)
let lf = ln(freqs)
let li = ln(currents)
compose targets values 55.6e-12 66.7e-12 3.0e9 2.5e9
let t = 0
foreach label delay_55p6 delay_66p7 ring_3g0 ring_2g5
  let target = targets[$&t]
  if target < 1
    let curve = delays
    let lc = ld
    let goal = target
  else
    let curve = -freqs
    let lc = lf
    let goal = -target
  end
  let k = 0
  while k < n - 2
    let next = k + 1
    if curve[$&next] > goal
      let k = k + 1
    else
      break
    end
  end
  let next = k + 1
  let found = 1e6 * exp(li[$&k] + (ln(target) - lc[$&k]) * (li[$&next] - li[$&k]) / (lc[$&next] - lc[$&k]))
  echo "tail_ua_$label = $&found"
  let t = t + 1
end

* FIGURES
let drift = 100 * (vecmax(hot_cold) - vecmin(hot_cold)) / hot_cold[0]
echo "ratio_drift_pct = $&drift"
echo "duty_pct = $&duty_pct"
echo "vce_max = $&vce_max"
echo "vbc_fwd_max = $&vbc_fwd_max"
.endc
.end
