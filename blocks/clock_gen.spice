* two-phase non-overlapping clock generator with early phases and comparator strobe

.subckt clock_gen clk phi1 phi1b phi1e phi2 phi2b phi2e strobe vdd vss

* Each phase waits for the other one's last driver to fall. The gap is the sum of the late inverter, the gate
* and the three drivers, 0.32 ns at fast_cold and 0.84 ns at slow_hot in the modulator with integrator1 extracted
* (bench clock_gap, 2026-12-22), and it does not change with the mode. The drivers were doubled with the switches
* that the 64 MHz phases needed, and the late inverters lengthened to 0.3 um to centre the gap again. At 64 MHz that leaves each phase 6.9 ns at the slow
* corners. The phase loads below include the extracted wiring of integrator1.
* Delay figures are from tables/delay_<corner>.csv.

* clock complement
xclkb_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inv2 into one gate input, 40 ps (tt)
xclkb_p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inv2, twice the nmos for equal edges

* phase 1 gate
xgate1_na gate1 clk gate1_mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand4 into the inv24 phase driver
xgate1_nb gate1_mid late2 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand4 stack
xgate1_pa gate1 clk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand4 pull-up
xgate1_pb gate1 late2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand4 pull-up

* phase 1 drivers
xphi1e_n phi1e gate1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.55p ad=2.55p ps=16.7u pd=16.7u $ inv24 into the 20 um top-plate switches, the phi1b and strobe drivers and wire
xphi1e_p phi1e gate1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=4.59p ad=4.59p ps=30.06u pd=30.06u $ inv24
xphi1b_n phi1b phi1e vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ inv16 into tg pmos of the doubled switches, boot clkb and 125 fF of extracted wire in integrator1
xphi1b_p phi1b phi1e vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ inv16
xphi1_n phi1 phi1b vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ inv32 into tg nmos of the doubled switches, boot clk and 150 fF of extracted wire in integrator1
xphi1_p phi1 phi1b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.12p ad=6.12p ps=40.06u pd=40.06u $ inv32
xlate1_n late1 phi1 vss vss sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long inv1, centers the gap between its 0.3 and 1.0 ns bounds
xlate1_p late1 phi1 vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long inv1

* phase 2 gate
xgate2_na gate2 clkb gate2_mid vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand4, as phase 1
xgate2_nb gate2_mid late1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand4 stack
xgate2_pa gate2 clkb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand4 pull-up
xgate2_pb gate2 late1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ nand4 pull-up

* phase 2 drivers
xphi2e_n phi2e gate2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.55p ad=2.55p ps=16.7u pd=16.7u $ inv24 into the doubled switch gates, the phi2b driver and wire
xphi2e_p phi2e gate2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=4.59p ad=4.59p ps=30.06u pd=30.06u $ inv24
xphi2b_n phi2b phi2e vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ inv16 into the doubled switch gates and wire, 61 fF of it extracted in integrator1
xphi2b_p phi2b phi2e vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ inv16
xphi2_n phi2 phi2b vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ inv32 into the doubled switch gates, dac nands and 131 fF of extracted wire in integrator1
xphi2_p phi2 phi2b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.12p ad=6.12p ps=40.06u pd=40.06u $ inv32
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
