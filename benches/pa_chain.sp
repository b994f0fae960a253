PA driven by the LC oscillator at its own frequency

* The oscillator has a supply of its own, so that vdd and vdd_drv carry the PA's power alone
Xosc outp outn vtune en vdd_osc 0 vco_lc
Xl1 vdd_osc outp tank_inductor l={ltank_value}
Xl2 vdd_osc outn tank_inductor l={ltank_value}
Cl2 outn 0 150f
Vosc vdd_osc 0 {vdd}
Vtune vtune 0 {vdd/2}
Ven en 0 {vdd}

* Start the oscillator from a 20 mV imbalance with its bias already up, as the osc bench does, because after en
* rises the pair's gate bias creeps up through its rppd and moves the frequency for about 250 ns
.ic v(outp)={vdd} v(outn)={vdd-0.02}

Xdut outp pd lx rfout vdd vdd_drv 0 pa_vmcd
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vpd pd 0 0
Xlf lx rfout filter_inductor l={lf_value}
Rload rfout sense 50
Vload sense 0 0

* Pass the run's stop, step and record start to the control block, which cannot read parameters.
* photank.chain sets chain_stop, chain_step and chain_start.
.csparam run_stop = {chain_stop}
.csparam run_step = {chain_step}
.csparam run_start = {chain_start}

* Use KLU, about three times faster than the default solver on the extracted netlist
.options method=gear reltol=1e-4 klu

.control
set num_threads=1

* Keep the step as the largest internal step too, so that a shorter run follows a longer one's waveform
tran $&run_step $&run_stop $&run_start $&run_step

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata chain_wave.txt v(rfout) i(vload) v(vdd) i(vdd) v(vdd_drv) i(vdrv) v(xdut.gate_n) v(xdut.gate_p) v(outp)
.endc
.end
