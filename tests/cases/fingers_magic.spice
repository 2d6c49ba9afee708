* cell top, Magic-style extraction written for the tests of inis_dual.fingers
.subckt top in out bias vdd vss
X0 out bias xamp_mid vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X1 xamp_mid bias out vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X2 out bias xamp_mid vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X3 xamp_mid in vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X4 xamp_mid in vss vdd sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X5 xamp_mid vdd vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X6 xamp_mid in vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=4u l=1u pre_layout=0
X7 out in vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X8 out in vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X9 out vss cap_cmim l=22.3u w=22.3u
Cw0 out xamp_mid 1.5e-15
Cw1 in vss 2.25e-16
.ends top
