Oscillator start-up time from enable

Xdut outp outn vtune en vdd 0 vco_lc
Xl1 vdd outp tank_inductor l={ltank_value}
Xl2 vdd outn tank_inductor l={ltank_value}
Cl1 outp 0 {cload}
Cl2 outn 0 {cload}
Vdd vdd 0 {vdd}
Vtune vtune 0 {vdd/2}

* Raise en at 0.2 ns with a 100 ps edge, so it crosses half of vdd at 0.25 ns
Ven en 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 1 2)

* Apply the 1 mV imbalance at time zero, while en is still low. It rings down in the tank
* while the bias comes up, so the pair grows from what is left of it when its loop gain passes one.
.ic v(outp)={vdd} v(outn)={vdd-0.001}

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Run 160 ns, so that the last periods hold the settled envelope, which at ff_1v32_m40c_capbcs
* still falls by 1 % between 110 and 160 ns. A 5 ps step gives about 80 points a period, more than the
* 64 that the measurement needs; against 4 ps it saves 7 to 22 % of the CPU time and moves the
* start-up time by under 0.05 ns and the peak device voltage by under 1 mV.
tran 5p 160n 0 5p
wrdata startup_wave.txt v(outp) v(outn) v(en)

* Every node, for the device-voltage check over the whole start-up
write startup_nodes.raw
.endc
.end
