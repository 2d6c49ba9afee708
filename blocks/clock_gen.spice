* two-phase non-overlapping clock generator with early phases and comparator strobe

.subckt clock_gen clk phi1 phi1b phi1e phi2 phi2b phi2e strobe vdd vss

* Each phase waits for the other one's last driver to fall. The gap is the sum of the late inverter, the gate
* and the three drivers, 0.35 ns at fast_cold and 0.84 ns at slow_hot with the loads written below.
* Delay figures are from tables/delay_<corner>.csv.

* clock complement
xclkb_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inv2 into one gate input, 40 ps (tt)
xclkb_p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inv2, twice the nmos for equal edges

* phase 1 gate
xgate1_na gate1 clk gate1_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand1 into inv8 (24 fF), 130 ps (tt), slow on purpose for the gap
xgate1_nb gate1_mid late2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand1 stack
xgate1_pa gate1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand1 pull-up
xgate1_pb gate1 late2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand1 pull-up

* phase 1 drivers
xphi1e_n phi1e gate1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ inv8 into 40 um nmos gate, two inverters and wire, about 90 fF, edges 130 ps (tt)
xphi1e_p phi1e gate1 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ inv8
xphi1b_n phi1b phi1e vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inv2 into tg pmos, boot clkb and wire, about 60 fF, slow on purpose so phi1e leads phi1 by 0.23 ns (tt)
xphi1b_p phi1b phi1e vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inv2
xphi1_n phi1 phi1b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inv4 into tg nmos, boot clk and wire, about 50 fF, edges 140 ps (tt)
xphi1_p phi1 phi1b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ inv4
xlate1_n late1 phi1 vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long inv1, adds about 50 ps (tt) to the gap
xlate1_p late1 phi1 vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long inv1

* phase 2 gate
xgate2_na gate2 clkb gate2_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand1, as phase 1
xgate2_nb gate2_mid late1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand1 stack
xgate2_pa gate2 clkb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand1 pull-up
xgate2_pb gate2 late1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nand1 pull-up

* phase 2 drivers
xphi2e_n phi2e gate2 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ inv8 into 20 um nmos gate, phi2b and wire, about 60 fF, edges 100 ps (tt)
xphi2e_p phi2e gate2 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ inv8
xphi2b_n phi2b phi2e vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inv4 into 60 um of switch gates and wire, about 100 fF, edges 180 ps (tt)
xphi2b_p phi2b phi2e vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ inv4
xphi2_n phi2 phi2b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inv4 into switch gates, dac nands and wire, about 110 fF, edges 230 ps (tt)
xphi2_p phi2 phi2b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ inv4
xlate2_n late2 phi2 vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long inv1, as late1
xlate2_p late2 phi2 vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long inv1

* strobe, the complement of phi1e
xstrobe_n strobe phi1e vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inv4 into two comparator clocks and wire, about 40 fF, edges 85 ps (tt)
xstrobe_p strobe phi1e vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ inv4

* wire
cw_phi1 phi1 vss 10f
cw_phi1b phi1b vss 10f
cw_phi1e phi1e vss 10f
cw_phi2 phi2 vss 15f
cw_phi2b phi2b vss 15f
cw_phi2e phi2e vss 10f
cw_strobe strobe vss 5f

.ends clock_gen
