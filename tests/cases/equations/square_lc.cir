* square wave into a series resonator and load
.include params.inc
.param freq=2.4e9 period={1/freq} edge=1p

vsq sq 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
cs sq a {cs}
lf a b {lf}
rl_series b rfout {r_series}
rload rfout 0 {r_load}

.control
set num_threads=1
tran 0.5p 25n 0 0.5p
let vcos = v(rfout)*cos(2*pi*2.4e9*time)
let vsin = v(rfout)*sin(2*pi*2.4e9*time)
let psupply = -v(sq)*i(vsq)
meas tran vcos_integral integ vcos from=16.6666666667n to=25n
meas tran vsin_integral integ vsin from=16.6666666667n to=25n
meas tran supply_power avg psupply from=16.6666666667n to=25n
echo "photank vcos_integral $&vcos_integral"
echo "photank vsin_integral $&vsin_integral"
echo "photank supply_power $&supply_power"
.endc
.end
