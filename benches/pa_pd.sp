PA supply current in power-down

Xdut in pd lx rfout vdd vdd_drv 0 pa_vmcd
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vpd pd 0 {vdd}
Vsrc src 0 dc 0 sin(0 {osc_amp} 2.4e9)
Rsrc src in 50
Xlf lx rfout filter_inductor l={lf_value}
Rload rfout 0 50

* Largest swing that the oscillator puts on the input while the PA sleeps
.param osc_amp=0.7

* Use KLU, about three times faster than the default solver on the extracted netlist
.options method=gear klu

.control
set num_threads=1

* pd high, oscillator at rest
op
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pd_op.txt i(vdd) i(vdrv) v(xdut.gate_n) v(xdut.gate_p) v(xdut.drain) v(xdut.gn) v(xdut.gp) v(xdut.vddv) v(xdut.vssv)

* pd high, oscillator running, from the same operating point
* The coupled gates settle in a few times CC RG, about 6 ns; the measurement
* refuses the record unless its node voltages agree over the last two windows.
tran 2p 12n 0 2p
wrdata pd_wave.txt v(xdut.gn) v(xdut.gp) v(xdut.vddv) v(xdut.vssv) v(xdut.gate_n) v(xdut.gate_p) v(vdd) i(vdd) v(vdd_drv) i(vdrv)

* Every node, for the device-voltage check
write pd_nodes.raw
.endc
.end
