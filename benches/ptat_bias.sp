PTAT bias bench: thresholds, swing reference and currents over temperature and supply
* MODELS
.param vdd=1.2 vcc=2.5
.include blocks/ptat_bias.sp

* SUPPLIES AND LOADS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Viout iout 0 0.9
Vicp icp 0 0.6
Xbias iout icp vmid vlo vhi swref vcc vdd 0 ptat_bias

* START-UP COPY
* Supplies ramp from zero, so the core must leave its zero-current state by itself.
Vccs vccs 0 dc {vcc} pwl(0 0 1u {vcc})
Vdds vdds 0 dc {vdd} pwl(0 0 1u {vdd})
Vious ious 0 0.9
Vicps icps 0 0.6
Xstart ious icps vmids vlos vhis swrefs vccs vdds 0 ptat_bias

.control
set num_threads=1
option method=trap

* TEMPERATURE
foreach t -40 27 125
  set temp = $t
  op
  let vmid_v = v(vmid)
  let vlo_v = v(vlo)
  let vhi_v = v(vhi)
  let vsw_v = v(vcc) - v(swref)
  let iout_ua = i(viout)*1e6
  let icp_ua = i(vicp)*1e6
  let vce_core = v(xbias.c2) - v(xbias.e2)
  echo "vmid_t$t = $&vmid_v"
  echo "vlo_t$t = $&vlo_v"
  echo "vhi_t$t = $&vhi_v"
  echo "vsw_t$t = $&vsw_v"
  echo "iout_ua_t$t = $&iout_ua"
  echo "icp_ua_t$t = $&icp_ua"
  echo "vce_core_t$t = $&vce_core"
end

* SUPPLY SENSITIVITY AT 27 C
set temp = 27
alter vdd dc=1.14
op
let vhi_lo = v(vhi)
let icp_lo = i(vicp)
set vhi_lo = $&vhi_lo
set icp_lo = $&icp_lo
alter vdd dc=1.26
op
let dvhi_dvdd = 1e3*(v(vhi) - $vhi_lo)/0.12
let dicp_pct = 100*(i(vicp) - $icp_lo)/i(vicp)
echo "dvhi_dvdd_mv_per_v = $&dvhi_dvdd"
echo "icp_change_vdd_pct = $&dicp_pct"
alter vdd dc=1.2
alter vcc dc=2.375
op
let vhi_lo = v(vhi)
let vsw_lo = v(vcc) - v(swref)
set vhi_lo = $&vhi_lo
set vsw_lo = $&vsw_lo
alter vcc dc=2.625
op
let dvhi_dvcc = 1e3*(v(vhi) - $vhi_lo)/0.25
let dvsw_dvcc = 1e3*(v(vcc) - v(swref) - $vsw_lo)/0.25
echo "dvhi_dvcc_mv_per_v = $&dvhi_dvcc"
echo "dvsw_dvcc_mv_per_v = $&dvsw_dvcc"
alter vcc dc={vcc}

* START-UP
tran 10n 5u uic
meas tran iout_start find i(vious) at=5u
meas tran t_start when i(vious)=9e-6 rise=1
let iout_start_ua = iout_start*1e6
let t_start_us = t_start*1e6
echo "iout_start_ua = $&iout_start_ua"
echo "t_start_us = $&t_start_us"

.endc
.end
