Device voltage hand case

.lib cornerMOSlv.lib mos_tt
.include cells.spice

* Swing the drains from -0.3 V to 1.4 V with the gates at 0.3 V
Xdut d g 0 hand_cell
Vd d 0 dc 0.55 sin(0.55 0.85 1e9)
Vg g 0 dc 0.3

.control
set num_threads=1
tran 5p 3n
write rf_nodes.raw
set filetype=ascii
write rf_nodes_ascii.raw
.endc
.end
