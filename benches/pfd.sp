PFD pulse widths, overlap and release on a falling reference edge
* MODELS
.param vdd=1.2 vcc=2.5
.include sg13g2_stdcell.spice
.include blocks/pfd.sp

.param period=2n edge=50p

* DRIVERS
* every input sees a kit inverter pair, and every output the pump's nand input
.subckt driver in out vdd
Xa in_n in vdd 0 sg13g2_inv_1
Xb out in_n vdd 0 sg13g2_inv_2
.ends
.subckt pump_load up dn vdd
Xup up_n up vdd vdd 0 sg13g2_nand2_1
Xdn dn_n dn vdd vdd 0 sg13g2_nand2_1
.ends

Vdd vdd 0 {vdd}
Vref ref_ideal 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})

* SKEW SEQUENCE
* fb lags ref by +20, -20, +200 and -200 ps, four cycles each, so up is wider for a positive skew
Ven en 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vfb fb_ideal 0 pwl(
+ 0p 0 1020p 0 1070p {vdd} 2020p {vdd} 2070p 0 3020p 0
+ 3070p {vdd} 4020p {vdd} 4070p 0 5020p 0 5070p {vdd} 6020p {vdd}
+ 6070p 0 7020p 0 7070p {vdd} 8020p {vdd} 8070p 0 9020p 0
+ 9070p {vdd} 10020p {vdd} 10070p 0 11020p 0 11070p {vdd} 12020p {vdd}
+ 12070p 0 12980p 0 13030p {vdd} 13980p {vdd} 14030p 0 14980p 0
+ 15030p {vdd} 15980p {vdd} 16030p 0 16980p 0 17030p {vdd} 17980p {vdd}
+ 18030p 0 18980p 0 19030p {vdd} 19980p {vdd} 20030p 0 21200p 0
+ 21250p {vdd} 22200p {vdd} 22250p 0 23200p 0 23250p {vdd} 24200p {vdd}
+ 24250p 0 25200p 0 25250p {vdd} 26200p {vdd} 26250p 0 27200p 0
+ 27250p {vdd} 28200p {vdd} 28250p 0 28800p 0 28850p {vdd} 29800p {vdd}
+ 29850p 0 30800p 0 30850p {vdd} 31800p {vdd} 31850p 0 32800p 0
+ 32850p {vdd} 33800p {vdd} 33850p 0 34800p 0 34850p {vdd} 35800p {vdd}
+ 35850p 0)
Xref_driver ref_ideal ref vdd driver
Xfb_driver fb_ideal fb vdd driver
Xpfd ref fb en up dn vdd 0 pfd
Xload up dn vdd pump_load
Bboth both 0 v=min(v(up),v(dn))

* RELEASE
* fb lags ref by 0.6 ns (VCDL delay 2.6 ns, too slow) until 19 ns and by 1.4 ns (1.4 ns, too fast) after it.
* en rises in the high half of ref the first time and in the low half the second time.
Ven_release en_release 0 pwl(0 0 5.4n 0 5.45n {vdd} 17n {vdd} 17.05n 0 24.3n 0 24.35n {vdd})
Vfb_release fb_release_ideal 0 pwl(
+ 0p 0 1600p 0 1650p {vdd} 2600p {vdd} 2650p 0 3600p 0
+ 3650p {vdd} 4600p {vdd} 4650p 0 5600p 0 5650p {vdd} 6600p {vdd}
+ 6650p 0 7600p 0 7650p {vdd} 8600p {vdd} 8650p 0 9600p 0
+ 9650p {vdd} 10600p {vdd} 10650p 0 11600p 0 11650p {vdd} 12600p {vdd}
+ 12650p 0 13600p 0 13650p {vdd} 14600p {vdd} 14650p 0 15600p 0
+ 15650p {vdd} 16600p {vdd} 16650p 0 17600p 0 17650p {vdd} 18600p {vdd}
+ 18650p 0 20400p 0 20450p {vdd} 21400p {vdd} 21450p 0 22400p 0
+ 22450p {vdd} 23400p {vdd} 23450p 0 24400p 0 24450p {vdd} 25400p {vdd}
+ 25450p 0 26400p 0 26450p {vdd} 27400p {vdd} 27450p 0 28400p 0
+ 28450p {vdd} 29400p {vdd} 29450p 0 30400p 0 30450p {vdd} 31400p {vdd}
+ 31450p 0 32400p 0 32450p {vdd} 33400p {vdd} 33450p 0 34400p 0
+ 34450p {vdd} 35400p {vdd} 35450p 0 36400p 0 36450p {vdd} 37400p {vdd}
+ 37450p 0)
Xref_release_driver ref_ideal ref_release vdd driver
Xfb_release_driver fb_release_ideal fb_release vdd driver
Xpfd_release ref_release fb_release en_release up_release dn_release vdd 0 pfd
Xload_release up_release dn_release vdd pump_load

.control
set num_threads=1
option method=trap
save vdd up dn both up_release dn_release
tran 5p 37n
meas tran supply find v(vdd) at=1n
let half = supply/2
let cycles = 3
let period = 2n
let factor = 1e12/(supply*cycles)
compose starts values 6.4n 14.4n 22.4n 30.4n
let index = 0
let offset_sum = 0
foreach case p20 m20 p200 m200
  let t_start = starts[index]
  let t_stop = t_start + cycles*period
  let up_area = -1
  let dn_area = -1
  let both_area = -1
  meas tran up_area integ v(up) from=$&t_start to=$&t_stop
  meas tran dn_area integ v(dn) from=$&t_start to=$&t_stop
  meas tran both_area integ v(both) from=$&t_start to=$&t_stop
  let up_width = up_area*factor
  let dn_width = dn_area*factor
  let overlap = both_area*factor
  echo "up_width_{$case}_ps = $&up_width"
  echo "dn_width_{$case}_ps = $&dn_width"
  echo "overlap_{$case}_ps = $&overlap"
  if index < 2
    let offset_sum = offset_sum + up_width - dn_width
  end
  let index = index+1
end
* mean of the +20 and -20 ps cases, the up excess at zero skew
let offset = offset_sum/2
echo "pfd_offset_ps = $&offset"

meas tran up_slow trig v(up_release) val=$&half td=5.4n rise=1 targ v(up_release) val=$&half td=5.4n fall=1
meas tran dn_slow trig v(dn_release) val=$&half td=5.4n rise=1 targ v(dn_release) val=$&half td=5.4n fall=1
meas tran up_fast trig v(up_release) val=$&half td=24.3n rise=1 targ v(up_release) val=$&half td=24.3n fall=1
meas tran dn_fast trig v(dn_release) val=$&half td=24.3n rise=1 targ v(dn_release) val=$&half td=24.3n fall=1
let first_up_slow_ps = up_slow*1e12
let first_dn_slow_ps = dn_slow*1e12
let first_up_fast_ps = up_fast*1e12
let first_dn_fast_ps = dn_fast*1e12
echo "first_up_slow_ps = $&first_up_slow_ps"
echo "first_dn_slow_ps = $&first_dn_slow_ps"
echo "first_up_fast_ps = $&first_up_fast_ps"
echo "first_dn_fast_ps = $&first_dn_fast_ps"
let ok = 0
if first_up_slow_ps - first_dn_slow_ps > 400 and first_dn_fast_ps - first_up_fast_ps > 400
  let ok = 1
end
echo "first_pair_ok = $&ok"
.endc
.end
