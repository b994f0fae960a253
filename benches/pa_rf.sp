PA output power and efficiency at 2.4 GHz

Xdut in pd lx rfout vdd vdd_drv 0 pa_vmcd
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vpd pd 0 0
Vsrc src 0 dc 0 sin(0 {vin_amp} 2.4e9)
Rsrc src in 50
Xlf lx rfout filter_inductor l={lf_value}
Rload rfout sense 50
Vload sense 0 0

* Use KLU, about three times faster than the default solver on the extracted netlist
.options method=gear reltol=1e-4 klu

.control
set num_threads=1

* 12 periods from the operating point; the measurement takes the last 5
* The coupled gates gn and gp relax through their 40 kohm bias resistors for several periods.
tran 5p 5n 2.9n 5p

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata rf_wave.txt v(rfout) i(vload) v(vdd) i(vdd) v(vdd_drv) i(vdrv)

* Every node, for the device-voltage check
write rf_nodes.raw
.endc
.end
