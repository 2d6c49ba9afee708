* sub-block of the schematic written for the tests of inis_dual.fingers
.subckt amp in out bias vdd vss
xcas out bias mid vss sg13_lv_nmos w=30u l=0.5u ng=3
xin mid in vss vss sg13_lv_nmos w=10u l=1u ng=2
.ends amp
