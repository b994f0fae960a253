* Output stage of pa_vmcd with ideal gate drives and wiring pieces named as the extractor names them
.subckt pa_vmcd in pd lx rfout vdd vdd_drv vss
* Drive both gates in phase from the input, with 10 to 90 % edges of about 50 ps
Bgn gate_n vss v=v(vdd_drv)*(0.5+0.5*tanh(v(in)/0.1))
Bgp gate_p vss v=v(vdd_drv)*(0.5+0.5*tanh(v(in)/0.1))
Bpdb pdb vss v=v(vdd_drv)

* Each switch has a finger of each orientation
XMP1 drain__a1 gate_p vdd__a1 vdd__a1 sg13_lv_pmos w=112u l=0.13u ng=23
XMP2 vdd__a2 gate_p drain__a2 vdd__a2 sg13_lv_pmos w=112u l=0.13u ng=23
XMN1 drain__a1 gate_n foot__a1 vss__a1 sg13_lv_nmos w=60u l=0.13u ng=13
XMN2 foot__a2 gate_n drain__a2 vss__a1 sg13_lv_nmos w=60u l=0.13u ng=13
XMF1 foot__a1 pdb vss__a1 vss__a1 sg13_lv_nmos w=340u l=0.13u ng=69
XMF2 vss__a2 pdb foot__a2 vss__a2 sg13_lv_nmos w=340u l=0.13u ng=69
XMU drain__a1 pdb vdd__a1 vdd__a1 sg13_lv_pmos w=2u l=0.13u ng=1
XCS drain__a2 lx__a1 cap_cmim w=37.5u l=37.5u
XCP rfout__a1 vss__a2 cap_cmim w=25.75u l=25.75u

* Wiring of the output stage, and of vss, which the breakdown takes from what flows into it
Rw1 vdd vdd__a1 0.2
Rw2 vdd__a1 vdd__a2 0.3
Rw3 drain__a1 drain__a2 0.1
Rw4 foot__a1 foot__a2 0.05
Rw5 lx lx__a1 0.05
Rw6 rfout rfout__a1 0.06
Rw7 vss vss__a1 0.1
Rw8 vss__a1 vss__a2 0.15
Cw1 drain__a1 vss__a1 20f
.ends pa_vmcd
