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

* 18 periods from the operating point; the measurement takes the last 5
* The coupled gates gn and gp relax through their 40 kohm bias resistors for several periods. After R
* and C extraction three 1.32 V corners still moved by 2.02 to 2.05 % after 12 periods, and mismatch
* samples at tt_1v20_27c by 2.02 to 2.09 % after 14 and by 2.00 % after 16.
tran 5p 7.50n 5.40n 5p

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata rf_wave.txt v(rfout) i(vload) v(vdd) i(vdd) v(vdd_drv) i(vdrv) v(xdut.gate_n) v(xdut.gate_p)

* Every node, for the device-voltage check
write rf_nodes.raw
.endc
.end
