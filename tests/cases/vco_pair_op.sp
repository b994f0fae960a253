vco_lc pair at its balanced operating point

Xdut outp outn vtune en vdd 0 vco_lc
Xl1 vdd outp tank_inductor l={ltank_value}
Xl2 vdd outn tank_inductor l={ltank_value}
Cl1 outp 0 {cload}
Cl2 outn 0 {cload}
Vdd vdd 0 {vdd}
Vtune vtune 0 {vdd/2}
Ven en 0 {vdd}

.control
set num_threads=1
op
let gm_s = @n.xdut.xm1.nsg13_lv_nmos[gm]
echo "gm_s = $&gm_s"
.endc
.end
