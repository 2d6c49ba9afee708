* cell top, schematic written for the tests of inis_dual.fingers
.include fingers_block.spice

.subckt top in out bias vdd vss
xamp in out bias vdd vss amp
xload out in
+ vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2   $ a kit device, not a sub-block
xcout out vss cap_cmim w=22.3u l=22.3u
.ends top
