Oscillator frequency at both ends of the tuning range

Xdut outp outn vtune en vdd 0 vco_lc
Xl1 vdd outp tank_inductor l={ltank_value}
Xl2 vdd outn tank_inductor l={ltank_value}
Cl1 outp 0 {cload}
Cl2 outn 0 {cload}
Vdd vdd 0 {vdd}
Vtune vtune 0 0
Ven en 0 {vdd}

* Start the pair from a 20 mV imbalance at time zero of each run, with the bias already enabled
.ic v(outp)={vdd} v(outn)={vdd-0.02}

* Pass the high tuning voltage to the control block, which cannot read parameters
.csparam vtune_high = {vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Use a 4 ps step, about 100 points a period, at half the time of the osc bench's 2 ps.
* It reads the frequency about 0.1 % low, which the wide tuning rows allow. Each run lasts
* 30 ns, and the measurement refuses a record whose last two windows still differ.

* vtune at 0
tran 4p 30n 0 4p
wrdata tune_low.txt v(outp) v(outn) i(vdd)
write tune_low_nodes.raw

alter vtune dc = vtune_high

* vtune at vdd
tran 4p 30n 0 4p
wrdata tune_high.txt v(outp) v(outn) i(vdd)
write tune_high_nodes.raw
.endc
.end
