PA output stage loss breakdown at 2.4 GHz

* The netlist must carry the probes that python3 -m photank.loss instrument adds, and the
* ports of Xdut sit on nets of their own names except vss, which is on ground.
Xdut in pd lx rfout vdd vdd_drv 0 pa_vmcd
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vpd pd 0 0
Vsrc src 0 dc 0 sin(0 {vin_amp} 2.4e9)
Rsrc src in 50
Vlf lx lf 0
Xlf lf rfout filter_inductor l={lf_value}
Rload rfout sense 50
Vload sense 0 0

.options method=gear reltol=1e-4 klu

.control
set num_threads=1

* Run as the rf bench does, 18 periods from the operating point, keeping the last 5
tran 5p 7.50n 5.40n 5p

set wr_singlescale
set wr_vecnames
option numdgt=12

* Lf's series resistance, as the inductor model sets it
let lf_resistance_ohm = @r.xlf.r1[resistance]
print lf_resistance_ohm > loss_inductor.txt

* Sum the probes over the fingers with the script that photank.loss instrument writes beside the netlist
* Sourcing it loads the script as a circuit of its own, so no command after it may name a device.
source loss_sums.sp
wrdata loss_wave.txt v(rfout) i(vload) v(lx) i(vlf) v(vdd) i(vdd) loss_p_mp loss_drive_mp loss_ich_mp loss_pch_mp loss_p_mn loss_drive_mn loss_ich_mn loss_pch_mn loss_p_mf loss_drive_mf loss_ich_mf loss_pch_mf loss_p_mu loss_p_cs loss_p_cp loss_p_vss loss_p_wire loss_v_drain
.endc
.end
