vco_lc second harmonic at an output loaded by the PA's input alone

Xdut outp outn vtune en vdd 0 vco_lc
Xl1 vdd outp tank_inductor l={ltank_value}
Xl2 vdd outn tank_inductor l={ltank_value}
Cl1 outp 0 {cload_outp}
Cl2 outn 0 {cload}
Vdd vdd 0 {vdd}
Vtune vtune 0 {vdd/2}
Ven en 0 {vdd}

* Start the pair from a 20 mV imbalance with the bias enabled, as the osc bench does
.ic v(outp)={vdd} v(outn)={vdd-0.02}

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 2p 40n 20n 2p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata common_mode_wave.txt v(outp) v(outn)
.endc
.end
