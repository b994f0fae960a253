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

.options method=gear reltol=1e-4

.control
set num_threads=1

* 24 periods from the operating point; the measurement takes the last 5
* The input stage's bias loop needs about 10 periods at the slow corner to settle.
tran 5p 10n 7.9n 5p

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata rf_wave.txt v(rfout) i(vload) v(vdd) i(vdd) v(vdd_drv) i(vdrv)
.endc
.end
