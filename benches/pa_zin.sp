PA input capacitance at 2.4 GHz

Xdut in pd lx rfout vdd vdd_drv 0 pa_vmcd
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vpd pd 0 dc 0
Vin in 0 dc 0 ac 1
Xlf lx rfout filter_inductor l={lf_value}
Rload rfout 0 50

.control
set num_threads=1

* running, then powered down
ac lin 1 2.4e9 2.4e9
let cin_ff = imag(-i(vin)) / (2 * pi * 2.4e9) * 1e15
let rin_kohm = 1 / real(-i(vin)) / 1e3
echo "cin_ff = $&cin_ff"
echo "rin_running_kohm = $&rin_kohm"
op
let high = v(vdd)
alter vpd dc = $&high
ac lin 1 2.4e9 2.4e9
let cin_ff = imag(-i(vin)) / (2 * pi * 2.4e9) * 1e15
let rin_kohm = 1 / real(-i(vin)) / 1e3
echo "cin_ff = $&cin_ff"
echo "rin_powerdown_kohm = $&rin_kohm"
.endc
.end
