vco_lc envelope growth from a small kick with the bias up

Xdut outp outn vtune en vdd 0 vco_lc
Xl1 vdd outp tank_inductor l={ltank_value}
Xl2 vdd outn tank_inductor l={ltank_value}
Cl1 outp 0 {cload}
Cl2 outn 0 {cload}
Vdd vdd 0 {vdd}
Vtune vtune 0 {vdd/2}
Ven en 0 {vdd}

* A 0.5 fC kick into outp, about 0.5 mV on its side of the tank, once the operating point holds
Ikick outp 0 pulse(0 10u 0.1n 10p 10p 40p)

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 2p 20n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata growth_wave.txt v(outp) v(outn)
.endc
.end
