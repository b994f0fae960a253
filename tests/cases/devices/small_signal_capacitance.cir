* small-signal gate and drain capacitance over bias
.include point.inc
.param frequency=1e6
.csparam supply={vdd}
.csparam steps={steps}
.csparam frequency={frequency}

vdd vdd 0 {vdd}

* gate with source and drain on the source rail
vgn gn 0 dc 0 ac 1
xgn 0 gn 0 0 sg13_lv_nmos w={width} l={length} ng={fingers}
vgp gp 0 dc 0 ac 1
xgp vdd gp vdd vdd sg13_lv_pmos w={width} l={length} ng={fingers}

* drain with the device off
vdn dn 0 dc 0 ac 1
xdn dn 0 0 0 sg13_lv_nmos w={width} l={length} ng={fingers}
vdp dp 0 dc 0 ac 1
xdp dp vdd vdd vdd sg13_lv_pmos w={width} l={length} ng={fingers}

.control
set num_threads=1
let index = 0
while index <= steps
  let bias = supply * index / steps
  alter vgn dc = bias
  alter vgp dc = bias
  alter vdn dc = bias
  alter vdp dc = bias
  ac lin 1 $&frequency $&frequency
  let omega = 2 * pi * frequency
  let cgn = -imag(i(vgn)) / omega
  let cgp = -imag(i(vgp)) / omega
  let cdn = -imag(i(vdn)) / omega
  let cdp = -imag(i(vdp)) / omega
  echo "photank point $&bias $&cgn $&cgp $&cdn $&cdp"
  let index = index + 1
end
.endc
.end
