vctrl monitor window against its bias, at the corner's supplies
* MODELS
.include blocks/ptat_bias.sp
.include blocks/vctrl_monitor.sp

* SUPPLIES AND BIAS
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Viout iout 0 0.8
Vicp icp 0 0.3
Xbias iout icp vmid vlo vhi swref vcc vdd 0 ptat_bias

* MONITOR
Vctrl vctrl 0 0.6
Xmon vctrl vhi vlo high low vdd 0 vctrl_monitor
Chigh high 0 5f
Clow low 0 5f

.control
set num_threads=1

* RISING VCTRL
dc vctrl 0.30 0.95 0.0005
meas dc high_trip_v find v(vctrl) when v(high)=0.6 rise=1
meas dc low_release_v find v(vctrl) when v(low)=0.6 fall=1

* FALLING VCTRL
dc vctrl 0.95 0.30 -0.0005
meas dc low_trip_v find v(vctrl) when v(low)=0.6 rise=1
meas dc high_release_v find v(vctrl) when v(high)=0.6 fall=1

* SIMULATOR CPU
shell python3 $ROOT/simrun/ngspice_cpu.py
.endc
.end
