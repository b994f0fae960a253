* switched capacitor half bridge
.include params.inc
.param freq=2.4e9 period={1/freq} edge=1p

vdd vdd 0 {vdd}
vup up 0 pulse(0 1 {0.05*period} {edge} {edge} {0.4*period} {period})
vdown down 0 pulse(0 1 {0.55*period} {edge} {edge} {0.4*period} {period})
sup vdd x up 0 switch
sdown x sense down 0 switch
vsense sense 0 0
cout x 0 {c_out}
.model switch sw vt=0.5 vh=0.1 ron={r_switch} roff=1e12

.control
set num_threads=1
tran 0.5p 25n 0 0.5p
let psupply = -v(vdd)*i(vdd)
let pdischarge = v(x)*i(vsense)
meas tran supply_power avg psupply from=16.6666666667n to=25n
meas tran discharge_power avg pdischarge from=16.6666666667n to=25n
echo "photank supply_power $&supply_power"
echo "photank discharge_power $&discharge_power"
.endc
.end
