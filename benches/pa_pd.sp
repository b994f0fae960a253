PA supply current in power-down

Xdut in pd lx rfout vdd vdd_drv 0 pa_vmcd
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vpd pd 0 dc {vdd} pulse(0 {vdd} 2n 50p 50p 1 2)
Vsrc src 0 dc 0 sin(0 {osc_amp} 2.4e9)
Rsrc src in 50
Xlf lx rfout filter_inductor l={lf_value}
Rload rfout 0 50

* The oscillator keeps running while the PA is powered down
.param osc_amp=0.5

.options method=gear

.control
set num_threads=1

* input held low
op
let supply_current_ua = -(i(vdd) + i(vdrv)) * 1e6
let gate_n_v = v(xdut.gate_n)
let gate_p_v = v(xdut.gate_p)
echo "supply_current_ua = $&supply_current_ua"
echo "gate_n_v = $&gate_n_v"
echo "gate_p_v = $&gate_p_v"

* input held high
let high = v(vdd)
alter vsrc dc = $&high
op
let supply_current_ua = -(i(vdd) + i(vdrv)) * 1e6
echo "supply_current_ua = $&supply_current_ua"

* pd asserted while the PA runs, current once settled
alter vsrc dc = 0
tran 20p 60n 0 20p
meas tran supply_uavg avg i(vdd) from=40n to=60n
meas tran driver_uavg avg i(vdrv) from=40n to=60n
meas tran gate_n_late avg v(xdut.gate_n) from=40n to=60n
meas tran gate_p_late avg v(xdut.gate_p) from=40n to=60n
let supply_current_ua = -(supply_uavg + driver_uavg) * 1e6
echo "supply_current_ua = $&supply_current_ua"
echo "gate_n_running_v = $&gate_n_late"
echo "gate_p_running_v = $&gate_p_late"
.endc
.end
