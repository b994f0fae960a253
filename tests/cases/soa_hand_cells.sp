* Hand case cells, with nets named as the extractor names them
.subckt hand_inner drive gate vss
Rdrain drive drain__label3xt0 1
XM2 drain__label3xt0 gate
+ vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends hand_inner

* The first device's source sits 0.2 V above the bulk
.subckt hand_cell drive gate vss
Rdrain drive drain__label1xt0 1
Rgate gate gate__label2xt0 1
Vsource source__a_10_20t0 vss dc 0.2
XM1 drain__label1xt0 gate__label2xt0
+ source__a_10_20t0 vss sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
XI1 drive gate vss hand_inner
.ends hand_cell
