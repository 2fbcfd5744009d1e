PTAT bias bench: thresholds, swing reference and currents over temperature and supply
* MODELS
.param vdd=1.2 vcc=2.5
.include blocks/ptat_bias.sp

* SUPPLIES AND LOADS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Viout iout 0 0.9
* The pump's reference diode loads icp.
Vicp icp icpd 0
XMicp icpd icpd 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=2
Xbias iout icp vmid vlo vhi swref vcc vdd 0 ptat_bias

* START-UP COPY
* Supplies ramp from zero, so the core must leave its zero-current state by itself.
Vccs vccs 0 dc {vcc} pwl(0 0 1u {vcc})
Vdds vdds 0 dc {vdd} pwl(0 0 1u {vdd})
Vious ious 0 0.9
Vicps icps icpsd 0
XMicps icpsd icpsd 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=2
Xstart ious icps vmids vlos vhis swrefs vccs vdds 0 ptat_bias

.control
set num_threads=1
option method=trap

* CORNER
op
let icp_ua = i(vicp)*1e6
let iout_ua = i(viout)*1e6
echo "icp_ua = $&icp_ua"
echo "iout_ua = $&iout_ua"
if icp_ua < 1 or iout_ua < 1
  echo "error: the bias gives $&iout_ua uA and $&icp_ua uA"
  quit 1
end

* TEMPERATURE
foreach t -40 27 125
  set temp = $t
  set tag = room
  if $t < 0
    set tag = cold
  end
  if $t > 100
    set tag = hot
  end
  op
  let vmid_v = v(vmid)
  let vlo_v = v(vlo)
  let vhi_v = v(vhi)
  let vsw_v = v(vcc) - v(swref)
  let iout_ua = i(viout)*1e6
  let icp_ua = i(vicp)*1e6
  let vce_core = v(xbias.c2) - v(xbias.e2)
  echo "vmid_{$tag}_v = $&vmid_v"
  echo "vlo_{$tag}_v = $&vlo_v"
  echo "vhi_{$tag}_v = $&vhi_v"
  echo "vsw_{$tag}_v = $&vsw_v"
  echo "iout_{$tag}_ua = $&iout_ua"
  echo "icp_{$tag}_ua = $&icp_ua"
  echo "vce_core_{$tag}_v = $&vce_core"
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
if iout_start < 9e-6 or t_start > 5e-6
  echo "error: the core did not start"
  quit 1
end
let iout_start_ua = iout_start*1e6
let t_start_us = t_start*1e6
echo "iout_start_ua = $&iout_start_ua"
echo "t_start_us = $&t_start_us"

.endc
.end
