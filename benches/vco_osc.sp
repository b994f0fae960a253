Oscillator frequency, amplitude and supply current

Xdut outp outn vtune en vdd 0 vco_lc
Xl1 vdd outp tank_inductor l={ltank_value}
Xl2 vdd outn tank_inductor l={ltank_value}
Cl1 outp 0 {cload}
Cl2 outn 0 {cload}
Vdd vdd 0 {vdd}
Vtune vtune 0 {vdd/2}
Ven en 0 {vdd}

* Start the pair from a 20 mV imbalance at time zero, with the bias already enabled
.ic v(outp)={vdd} v(outn)={vdd-0.02}

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* Run 50 ns, because the coupled bias nodes keep moving the frequency for tens of ns;
* the measurement refuses the record if its last two windows of 8 periods still differ
tran 2p 50n 0 2p
wrdata osc_wave.txt v(outp) v(outn) i(vdd)

* Every node, for the device-voltage check
write osc_nodes.raw
.endc
.end
