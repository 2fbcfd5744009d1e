CML divide-by-4 bench: output frequency, supply current and input frequency range
* MODELS
.param vdd=1.2 vcc=2.5
.include blocks/cml_divider.sp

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
* Sine with the PTAT swing (0.30 V at 27 C) through 1 kOhm, close to a ring node.
.param fin=3e9
B3p s3p 0 V = vcc - 0.15*(temper+273.15)/300.15*(1-cos(2*pi*fin*time))
B3n s3n 0 V = vcc - 0.15*(temper+273.15)/300.15*(1+cos(2*pi*fin*time))
R3p s3p in3p 1k
R3n s3n in3n 1k

* DIVIDER INTO A CML-TO-CMOS INPUT PAIR
Vcc3 vcc3 0 {vcc}
X3 in3p in3n out3p out3n bias vcc3 0 cml_divider
* The loads differ by 1 fF to break the symmetry that would otherwise hold the balanced state without noise.
C3p out3p 0 5f
C3n out3n 0 6f
XQlp loadn out3p loade 0 npn13G2 Nx=1
XQln loadp out3n loade 0 npn13G2 Nx=1
XRlp vbench loadp 0 rppd w=1u l=5.6u
XRln vbench loadn 0 rppd w=1u l=5.6u
XQlt loade bias loadt 0 npn13G2 Nx=1
XRlt loadt 0 0 rppd w=1u l=3.6u

.control
set num_threads=1
set fin_min = 0
set fin_max = 0
let index = 0
let first = 0
let last = 0
let passes = 0

* FREQUENCY SWEEP
* A point passes when the output shows six rising edges (one per four input cycles, plus or minus one)
* in the last 24 input cycles and swings more than 0.15 V. Edges are counted rather than measured so
* that a failing point prints no error.
foreach f 0.5e9 1e9 1.5e9 2e9 2.5e9 3e9 3.6e9 4.5e9 6e9 8e9 11e9 14e9
  alterparam fin = $f
  reset
  let fv = $f
  * Steps longer than about 5 ps stall the input followers (timestep too small), so they are capped at 4 ps.
  let tstep = 1/(100*fv)
  let tstep = tstep*(tstep le 4p) + 4p*(tstep gt 4p)
  let tstop = 40/fv
  let tset = 16/fv
  tran $&tstep $&tstop
  let points = length(time)
  let above = (v(out3p) - v(out3n)) gt 0
  let edges = (above[1,points-1] - above[0,points-2]) gt 0.5
  let late = time[1,points-1] ge tset
  let count = mean(edges*late)*(points-1)
  meas tran high max v(out3p) from=$&tset to=$&tstop
  meas tran low min v(out3p) from=$&tset to=$&tstop
  let swing = high - low
  let pass = (count ge 5)*(count le 7)*(swing gt 0.15)
  echo "sweep $f pass $&pass edges $&count swing $&swing"
  let index = index + 1
  if pass
    if $fin_min eq 0
      set fin_min = $f
      let first = index
    end
    set fin_max = $f
    let last = index
    let passes = passes + 1
  end

  if fv eq 2.5e9
    let middle = (high + low)/2
    meas tran twice trig v(out3p) val=$&middle rise=1 td=$&tset targ v(out3p) val=$&middle rise=3 td=$&tset
    let fout = 2/twice
    set fout_2g5 = "$&fout"
  end

  if fv eq 3e9
    let middle = (high + low)/2
    meas tran twice trig v(out3p) val=$&middle rise=1 td=$&tset targ v(out3p) val=$&middle rise=3 td=$&tset
    let fout = 2/twice
    set fout_3g0 = "$&fout"
    set swing_3g0 = "$&swing"
    meas tran iavg avg i(vcc3) from=$&tset to=$&tstop
    let icc_ma = -iavg*1e3
    let power_mw = -iavg*v(vcc3)[0]*1e3
    set icc_ma = "$&icc_ma"
    set power_mw = "$&power_mw"

    * DEVICE RULES
    let vce_max = 0
    let vbc_fwd_max = -1
    let vce = vecmax(v(x3.ma_n)-v(x3.trkma))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.sa_n)-v(x3.ma_n))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.ma_p)-v(x3.trkma))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.sa_p)-v(x3.ma_p))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.ma_n)-v(x3.hldma))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.ma_p)-v(x3.ma_n))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.ma_p)-v(x3.hldma))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.ma_n)-v(x3.ma_p))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.trkma)-v(x3.clkma))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.clk1_p)-v(x3.trkma))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.hldma)-v(x3.clkma))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.clk1_n)-v(x3.hldma))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.clkma)-v(x3.tailma))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(x3.sa_n)-v(x3.trksa))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.ma_p)-v(x3.sa_n))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.sa_p)-v(x3.trksa))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.ma_n)-v(x3.sa_p))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.sa_n)-v(x3.hldsa))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.sa_p)-v(x3.sa_n))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.sa_p)-v(x3.hldsa))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.sa_n)-v(x3.sa_p))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.trksa)-v(x3.clksa))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.clk1_n)-v(x3.trksa))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.hldsa)-v(x3.clksa))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.clk1_p)-v(x3.hldsa))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.clksa)-v(x3.tailsa))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(x3.mb_n)-v(x3.trkmb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(out3n)-v(x3.mb_n))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.mb_p)-v(x3.trkmb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(out3p)-v(x3.mb_p))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.mb_n)-v(x3.hldmb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.mb_p)-v(x3.mb_n))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.mb_p)-v(x3.hldmb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.mb_n)-v(x3.mb_p))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.trkmb)-v(x3.clkmb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.clk2_p)-v(x3.trkmb))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.hldmb)-v(x3.clkmb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.clk2_n)-v(x3.hldmb))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.clkmb)-v(x3.tailmb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(out3n)-v(x3.trksb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.mb_p)-v(out3n))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(out3p)-v(x3.trksb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.mb_n)-v(out3p))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(out3n)-v(x3.hldsb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(out3p)-v(out3n))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(out3p)-v(x3.hldsb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(out3n)-v(out3p))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.trksb)-v(x3.clksb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.clk2_n)-v(x3.trksb))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.hldsb)-v(x3.clksb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vbc = vecmax(v(x3.clk2_p)-v(x3.hldsb))
    let vbc_fwd_max = vbc_fwd_max*(vbc_fwd_max ge vbc) + vbc*(vbc gt vbc_fwd_max)
    let vce = vecmax(v(x3.clksb)-v(x3.tailsb))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(vcc3)-v(x3.clk1_p))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(x3.src1p)-v(x3.tail1p))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(vcc3)-v(x3.clk1_n))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(x3.src1n)-v(x3.tail1n))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(vcc3)-v(x3.clk2_p))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(x3.src2p)-v(x3.tail2p))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(vcc3)-v(x3.clk2_n))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    let vce = vecmax(v(x3.src2n)-v(x3.tail2n))
    let vce_max = vce_max*(vce_max ge vce) + vce*(vce gt vce_max)
    set vce_max = "$&vce_max"
    set vbc_fwd_max = "$&vbc_fwd_max"
  end
end

* FIGURES
* Gaps counts failing points between the lowest and the highest passing one.
let gaps = last - first + 1 - passes
echo "dv_fout_2g5_hz = $fout_2g5"
echo "dv_fout_3g0_hz = $fout_3g0"
echo "dv_swing_v = $swing_3g0"
echo "dv_icc_ma = $icc_ma"
echo "dv_power_mw = $power_mw"
echo "dv_fin_min_hz = $fin_min"
echo "dv_fin_max_hz = $fin_max"
echo "dv_fin_gaps = $&gaps"
echo "dv_vce_max_v = $vce_max"
echo "dv_vbc_fwd_max_v = $vbc_fwd_max"
.endc
.end
