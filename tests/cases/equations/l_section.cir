* square wave behind a switch resistance into an L-section
.include params.inc
.param freq=2.4e9 period={1/freq}

vsq sq 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rsw sq drain {r_switch}
cs drain a {cs}
lf a b {lf}
rl_series b rfout {r_series}
cp rfout 0 {cp}
rload rfout 0 {r_load}

.control
set num_threads=1
tran 0.5p 25n 0 0.5p
let vcos = v(rfout)*cos(2*pi*2.4e9*time)
let vsin = v(rfout)*sin(2*pi*2.4e9*time)
let vcos3 = v(rfout)*cos(2*pi*7.2e9*time)
let vsin3 = v(rfout)*sin(2*pi*7.2e9*time)
let psupply = -v(sq)*i(vsq)
meas tran vcos_integral integ vcos from=16.6666666667n to=25n
meas tran vsin_integral integ vsin from=16.6666666667n to=25n
meas tran vcos3_integral integ vcos3 from=16.6666666667n to=25n
meas tran vsin3_integral integ vsin3 from=16.6666666667n to=25n
meas tran supply_power avg psupply from=16.6666666667n to=25n
echo "photank vcos_integral $&vcos_integral"
echo "photank vsin_integral $&vsin_integral"
echo "photank vcos3_integral $&vcos3_integral"
echo "photank vsin3_integral $&vsin3_integral"
echo "photank supply_power $&supply_power"
.endc
.end
