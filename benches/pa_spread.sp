PA output power at 0.9 and 1.1 times the supply

Xdut in pd lx rfout vdd vdd_drv 0 pa_vmcd
Vdd vdd 0 {0.9*vdd}
Vdrv vdd_drv 0 {0.9*vdd}
Vpd pd 0 0
Vsrc src 0 dc 0 sin(0 {vin_amp} 2.4e9)
Rsrc src in 50
Xlf lx rfout filter_inductor l={lf_value}
Rload rfout sense 50
Vload sense 0 0

* Pass the high supply to the control block, which cannot read parameters
.csparam supply_high = {1.1*vdd}

* Use KLU, about three times faster than the default solver on the extracted netlist
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* low supply
tran 5p 7.50n 5.40n 5p
wrdata spread_low.txt v(rfout) i(vload) v(vdd) i(vdd) v(vdd_drv) i(vdrv)

* Step both supplies together
alter vdd dc = supply_high
alter vdrv dc = supply_high

* high supply
tran 5p 7.50n 5.40n 5p
wrdata spread_high.txt v(rfout) i(vload) v(vdd) i(vdd) v(vdd_drv) i(vdrv)
.endc
.end
