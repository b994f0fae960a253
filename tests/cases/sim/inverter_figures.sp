Inverter printing repeated values and measures

Xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Vdd vdd 0 {vdd}
Vin in 0 dc 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)
Cl out 0 5f

.control
set num_threads=1

* output with the input low, then high
op
let out_v = v(out)
echo "out_v = $&out_v"
let high = v(vdd)
alter vin dc = $&high
op
let out_v = v(out)
echo "out_v = $&out_v"

* one period of the pulse
alter vin dc = 0
tran 1p 2n
let half = v(vdd)[0] / 2
meas tran out_avg avg v(out) from=1n to=2n
meas tran out_max max v(out) from=1n to=2n
meas tran fall_delay trig v(in) val=$&half rise=2 targ v(out) val=$&half fall=2
meas tran cross_time when v(out)=$&half fall=2
let supply_ua = -mean(i(vdd)) * 1e6
print supply_ua
.endc
.end
