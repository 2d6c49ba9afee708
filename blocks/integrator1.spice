* first integrator of the modulator, with OTA1, sampling network, DAC and resonator

.include ota1.spice
.include boot_switch.spice

.subckt integrator1 vinp vinn x2p x2n da_p da_n db_p db_n outp outn vrefp vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd vss

* amplifier, summing node sum_p feeds outp
xota sum_n sum_p outp outn vcm vbp vbpc vbn vbnc phi1 phi1b phi2 phi2b vdd vss ota1

* integrating capacitors
* Every capacitor of the array is built of 0.375 pF units (15.75 um, area plus edge term), so that p and n
* and both Cs1 halves share one centroid in the mirrored layout, which needs two units on each net at least.
xcip1 sum_p outp cap_cmim w=15.75u l=15.75u $ 3.0 pF a side in eight 0.375 pF units, a1 = 0.5
xcip2 sum_p outp cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcip3 sum_p outp cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcip4 sum_p outp cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcip5 sum_p outp cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcip6 sum_p outp cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcip7 sum_p outp cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcip8 sum_p outp cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcin1 sum_n outn cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcin2 sum_n outn cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcin3 sum_n outn cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcin4 sum_n outn cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcin5 sum_n outn cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcin6 sum_n outn cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcin7 sum_n outn cap_cmim w=15.75u l=15.75u $ unit of Ci1
xcin8 sum_n outn cap_cmim w=15.75u l=15.75u $ unit of Ci1

* sampling capacitors, halves A and B with their own bottom plates
xcsap1 top_p bottom_ap cap_cmim w=15.75u l=15.75u $ 0.75 pF a half in two units, Cs1 = 1.5 pF a side
xcsap2 top_p bottom_ap cap_cmim w=15.75u l=15.75u $ matched to xcsap1
xcsan1 top_n bottom_an cap_cmim w=15.75u l=15.75u $ matched to xcsap1
xcsan2 top_n bottom_an cap_cmim w=15.75u l=15.75u $ matched to xcsap1
xcsbp1 top_p bottom_bp cap_cmim w=15.75u l=15.75u $ matched to xcsap1
xcsbp2 top_p bottom_bp cap_cmim w=15.75u l=15.75u $ matched to xcsap1
xcsbn1 top_n bottom_bn cap_cmim w=15.75u l=15.75u $ matched to xcsap1
xcsbn2 top_n bottom_bn cap_cmim w=15.75u l=15.75u $ matched to xcsap1

* input sampling in phi1
xbootap vinp bottom_ap phi1 phi1b vdd vss boot_switch
xbootan vinn bottom_an phi1 phi1b vdd vss boot_switch
xbootbp vinp bottom_bp phi1 phi1b vdd vss boot_switch
xbootbn vinn bottom_bn phi1 phi1b vdd vss boot_switch

* top plates to vrefn in phi1e, to the summing nodes in phi2
xtopp top_p phi1e vrefn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ 150 ohm at 0.29 V (ss, 1.08 V, -40 C), tau 0.23 ns on both halves
xtopn top_n phi1e vrefn vss sg13_lv_nmos w=20u l=0.13u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ matched to xtopp
xsump top_p phi2 sum_p vss sg13_lv_nmos w=20u l=0.13u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ 150 ohm at 0.29 V (ss, 1.08 V, -40 C), in series with the DAC switch on each Cs1 half
xsumn top_n phi2 sum_n vss sg13_lv_nmos w=20u l=0.13u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ matched to xsump

* DAC switches, PMOS to vrefp and NMOS to vrefn only
xrefp_ap bottom_ap connect_a_straight_b vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ 0.33 kohm at 0.79 V (ss, 1.08 V, -40 C), tau 0.25 ns on a half
xrefp_an bottom_an connect_a_crossed_b vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ matched to xrefp_ap
xrefn_ap bottom_ap connect_a_crossed vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ 0.25 kohm at 0.29 V (ss, 1.08 V, -40 C), tau 0.19 ns on a half
xrefn_an bottom_an connect_a_straight vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ matched to xrefn_ap
xrefp_bp bottom_bp connect_b_straight_b vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ matched to xrefp_ap
xrefp_bn bottom_bn connect_b_crossed_b vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=5.1p ad=5.1p ps=31.02u pd=31.02u $ matched to xrefp_ap
xrefn_bp bottom_bp connect_b_crossed vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ matched to xrefn_ap
xrefn_bn bottom_bn connect_b_straight vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ matched to xrefn_ap

* DAC drivers, decision AND phi2 AND NOT rst
* With the clock stopped low in reset the quantizer's latches can hold both decision lines of a half
* high, which closed the vrefp and the vrefn switch of one plate together (1.09 mA between the references).
xnand_a_straight_top connect_a_straight_b da_p nand_a_straight vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4u in the stack for the 20u and 12u switch gates
xnand_a_straight_bottom nand_a_straight phi2 nand_a_straight_rst vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_top
xnand_a_straight_dec connect_a_straight_b da_p vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ single pull-up of the NAND, as wide as the stack
xnand_a_straight_clk connect_a_straight_b phi2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_dec
xnand_a_straight_rst nand_a_straight_rst rst_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ holds every DAC switch open in reset, static and three times the stack width so the decision delay barely grows
xnand_a_straight_rst_p connect_a_straight_b rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static pull-up in reset, minimum size
xinv_a_straight_n connect_a_straight connect_a_straight_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives a 12u switch gate
xinv_a_straight_p connect_a_straight connect_a_straight_b vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the NMOS for a balanced edge
xnand_a_crossed_top connect_a_crossed_b da_n nand_a_crossed vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_top
xnand_a_crossed_bottom nand_a_crossed phi2 nand_a_crossed_rst vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_top
xnand_a_crossed_dec connect_a_crossed_b da_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_dec
xnand_a_crossed_clk connect_a_crossed_b phi2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_dec
xnand_a_crossed_rst nand_a_crossed_rst rst_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ as xnand_a_straight_rst
xnand_a_crossed_rst_p connect_a_crossed_b rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xnand_a_straight_rst_p
xinv_a_crossed_n connect_a_crossed connect_a_crossed_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xinv_a_straight_n
xinv_a_crossed_p connect_a_crossed connect_a_crossed_b vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xinv_a_straight_p
xnand_b_straight_top connect_b_straight_b db_p nand_b_straight vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_top
xnand_b_straight_bottom nand_b_straight phi2 nand_b_straight_rst vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_top
xnand_b_straight_dec connect_b_straight_b db_p vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_dec
xnand_b_straight_clk connect_b_straight_b phi2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_dec
xnand_b_straight_rst nand_b_straight_rst rst_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ as xnand_a_straight_rst
xnand_b_straight_rst_p connect_b_straight_b rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xnand_a_straight_rst_p
xinv_b_straight_n connect_b_straight connect_b_straight_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xinv_a_straight_n
xinv_b_straight_p connect_b_straight connect_b_straight_b vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xinv_a_straight_p
xnand_b_crossed_top connect_b_crossed_b db_n nand_b_crossed vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_top
xnand_b_crossed_bottom nand_b_crossed phi2 nand_b_crossed_rst vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_top
xnand_b_crossed_dec connect_b_crossed_b db_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_dec
xnand_b_crossed_clk connect_b_crossed_b phi2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xnand_a_straight_dec
xnand_b_crossed_rst nand_b_crossed_rst rst_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ as xnand_a_straight_rst
xnand_b_crossed_rst_p connect_b_crossed_b rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xnand_a_straight_rst_p
xinv_b_crossed_n connect_b_crossed connect_b_crossed_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xinv_a_straight_n
xinv_b_crossed_p connect_b_crossed connect_b_crossed_b vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xinv_a_straight_p

* resonator, x2 sampled crossed in phi1 and dumped through the top plates in phi2
xcgp top_side_p x2_side_p cap_cmim w=6.48u l=6.48u $ 64 fF, Cg/Ci1 = g/b2 = 0.0213
xcgn top_side_n x2_side_n cap_cmim w=6.48u l=6.48u $ matched to xcgp
xcg_x2_pn x2_side_p phi1 x2n vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gate pair worst 15 kohm near 0.54 V (ss, 1.08 V, -40 C), tau 1.3 ns on 64 fF and the switch junctions
xcg_x2_pp x2_side_p phi1b x2n vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ twice the NMOS for a flat on-resistance
xcg_x2_nn x2_side_n phi1 x2p vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matched to xcg_x2_pn
xcg_x2_np x2_side_n phi1b x2p vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ matched to xcg_x2_pp
xcg_short_n x2_side_p phi2 x2_side_n vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ gate pair worst 15 kohm (ss, 1.08 V, -40 C), tau 0.7 ns on the two Cg in series and the junctions
xcg_short_p x2_side_p phi2b x2_side_n vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ twice the NMOS for a flat on-resistance
* Cg stays on the top plates in the wide mode and floats in the narrow mode. In the narrow mode it only loads x2 in phi1.
xcg_wide_p top_side_p wide top_p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.6 kohm at 0.29 V (slow_cold), tau 0.1 ns on 64 fF
xcg_wide_n top_side_n wide top_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xcg_wide_p
xwide_n wide narrow vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static gate drive, drawn as two 0.3u halves mirrored about the axis
xwide_p wide narrow vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static gate drive, minimum size

* reset, summing nodes to vrefn and a differential short at the outputs
* The summing nodes go to vrefn rather than to each other because their common mode is undefined at power-up
* and can start near 0.7 V, where an NMOS short does not conduct at slow_cold.
xrst_sum_p sum_p rst vrefn vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 160 ohm at 0.29 V (slow_cold), so gm1 times this stays near 0.5 and the output short is not fought
xrst_sum_n sum_n rst vrefn vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matched to xrst_sum_p
xrst_outn outp rst outn vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ gate pair worst 6.2 kohm near 0.55 V (slow_cold), tau 12 ns on Ci1 and load
xrst_outp outp rst_b outn vdd sg13_lv_pmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ twice the NMOS for a flat on-resistance
xrstb_n rst_b rst vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static gate drive, drawn as two 0.3u halves mirrored about the axis
xrstb_p rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static gate drive, minimum size

* Antenna protection on the port nets that reach gates only (the kit's antenna rule Ant.b): the drain
* junction of an off PMOS in the vdd well, one on each half of the mirrored layout for the common lines and
* one on its own half for each decision line. The kit's dantenna and dpantenna cells stopped the operating
* point of cold and narrow-mode runs on the extracted netlist (NaN under gmin stepping).
xant_phi1 phi1 vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u m=2 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ smallest drain above the deck's 0.16 um2 diode area, gate, source and bulk on vdd
xant_phi1b phi1b vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u m=2 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_phi1e phi1e vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u m=2 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_phi2 phi2 vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u m=2 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_phi2b phi2b vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u m=2 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_narrow narrow vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u m=2 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_rst rst vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u m=2 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_vbp vbp vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u m=2 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_vbpc vbpc vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u m=2 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_vbn vbn vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u m=2 as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_da_p da_p vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_da_n da_n vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_db_p db_p vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1
xant_db_n db_n vdd vdd vdd sg13_lv_pmos w=0.78u l=0.13u as=0.265p ad=0.265p ps=2.24u pd=2.24u $ as xant_phi1

.ends integrator1
