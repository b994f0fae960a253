vco_lc tank admittance per side from an AC run at the balanced operating point

Xdut outp outn vtune en vdd 0 vco_lc
Cl1 outp 0 {cload}
Cl2 outn 0 {cload}
Vdd vdd 0 {vdd}
Vtune vtune 0 {vdd/2}
Ven en 0 {vdd}

* Hold both outputs at vdd in place of the tank inductors, whose DC drop is a few mV, and drive them
* in antiphase, so that each source's current gives the admittance of one side in oscillation
Vp outp 0 dc {vdd} ac 1
Vn outn 0 dc {vdd} ac 1 180

.control
set num_threads=1
ac lin 5 2.2g 2.6g
let frequency_hz = real(frequency)
let omega = 2 * pi * frequency_hz
let admittance = -vp#branch
let c_side = imag(admittance) / omega
let g_side = real(admittance)
let index = 0
while index < length(omega)
  let point_frequency = frequency_hz[index]
  let point_c = c_side[index]
  let point_g = g_side[index]
  echo "frequency_hz = $&point_frequency"
  echo "c_side_f = $&point_c"
  echo "g_side_s = $&point_g"
  let index = index + 1
end
.endc
.end
