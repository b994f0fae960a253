* Stand-in for pa_vmcd: both gates invert the input about vdd, and each switch is a conductance it controls
.subckt pa_vmcd in pd lx rfout vdd vdd_drv vss
Bgate_n gate_n vss v = v(vdd_drv) * (0.5 - 0.5 * tanh(20 * (v(in) - v(vdd))))
Bgate_p gate_p vss v = v(vdd_drv) * (0.5 - 0.5 * tanh(20 * (v(in) - v(vdd))))
Rdrv vdd_drv vss 1k
Bpull_up vdd drain i = 0.05 * (0.5 - 0.5 * tanh(20 * (v(gate_p) - v(vdd_drv) / 2))) * (v(vdd) - v(drain))
Bpull_down drain vss i = 0.05 * (0.5 + 0.5 * tanh(20 * (v(gate_n) - v(vdd_drv) / 2))) * v(drain)
Cs drain lx 2p
Rpd pd vss 1meg
.ends pa_vmcd
