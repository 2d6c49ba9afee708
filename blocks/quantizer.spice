* three-level quantizer: feedforward sums, two comparators, decision lines and output latches

.include comparator.spice

.subckt quantizer vinp vinn x1p x1n x2p x2n vrefp vrefn vcm vbn phi1 phi1b phi1e phi2 phi2b phi2e
+ da_p da_n db_p db_n qa qb vdd vss

* Both comparators share the bottom plates of Cu, C1 and C2, so one switch set serves both sums.
* The bottom plates follow u, x1 and x2 until phi2 rises, not only during phi1. The sums float from phi2e onwards,
* so a plate switch opening before the comparators resolve would put its charge injection straight into the decision.
* Worst on-resistance figures are ss, 1.08 V, -40 C. A 10/10 um transmission gate measured 6 kohm at 0.6 V there.
* Every switch settles to 1 % in a 64 MHz phase, about 6.9 ns at slow_cold, so each tau is at most 1.5 ns.

* input u while phi2 is low
xu_pn bot_u_p phi2b vinp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tg 4/4 um, worst 15 kohm, tau 1.35 ns on two Cu in series with their sums, 1 % in a 64 MHz phase
xu_pp bot_u_p phi2 vinp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pmos half of the same tg
xu_nn bot_u_n phi2b vinn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xu_pn
xu_np bot_u_n phi2 vinn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xu_pp

* state x1 while phi2 is low
xx1_pn bot_x1_p phi2b x1p vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u $ tg 11/11 um, worst 5.5 kohm, tau 1.4 ns on about 250 fF
xx1_pp bot_x1_p phi2 x1p vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u $ pmos half of the same tg
xx1_nn bot_x1_n phi2b x1n vss sg13_lv_nmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u $ as xx1_pn
xx1_np bot_x1_n phi2 x1n vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=3.74p ps=22.68u pd=22.68u $ as xx1_pp

* state x2 while phi2 is low
xx2_pn bot_x2_p phi2b x2p vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ tg 10/10 um, worst 6 kohm, tau 1.4 ns on about 230 fF
xx2_pp bot_x2_p phi2 x2p vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ pmos half of the same tg
xx2_nn bot_x2_n phi2b x2n vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as xx2_pn
xx2_np bot_x2_n phi2 x2n vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as xx2_pp

* reset window, phi2 and phi2e both high
* The vrefp resets and the signal switches share a node, and the signal switches open on phi2 and close on
* phi2b. The window from the rise of phi2 to the fall of phi2e keeps the two apart at both edges, so no
* edge ever joins u, x1, x2 or vrefn to vrefp.
xwindow_na reset_b phi2 window_mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nand2 into four pmos gates and an inverter, about 30 fF, 70 ps (tables/delay tt)
xwindow_nb window_mid phi2e vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nand2 stack
xwindow_pa reset_b phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nand2 pull-up
xwindow_pb reset_b phi2e vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nand2 pull-up
xwindow_inv_n reset reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inv1 into two 1 um and two 4 um gates, about 15 fF
xwindow_inv_p reset reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inv1

* bottom-plate reset in the reset window
* Both sums are reset to vrefp, the u and x2 plates to vrefp and the x1 plates to vrefn. Near vcm an nmos at
* 1.08 V is nearly off, and a short between the p and n plates left them floating apart by up to 0.2 V at
* slow_cold, which carried one cycle's sum into the next. C1 nearly equals Cu + C2, so the plates' common-mode
* steps cancel in phi1 and the sums stay within about 10 mV of vrefp, where the preamplifier offset was stored.
xu_rp bot_u_p reset_b vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ worst 3.4 kohm at vrefp, tau 0.3 ns on two Cu
xu_rn bot_u_n reset_b vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xu_rp
xx1_rp bot_x1_p reset vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ worst about 1.5 kohm at vrefn, tau 0.6 ns on two C1
xx1_rn bot_x1_n reset vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xx1_rp
xx2_rp bot_x2_p reset_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ worst 1.7 kohm at vrefp, tau 0.6 ns on two C2
xx2_rn bot_x2_n reset_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xx2_rp

* shared capacitors, top plate on the sum nodes
* cap_cmim adds 40 aF per um of perimeter to its 1.5 fF/um2, so the sizes below give 1 : 4 : 3.333 : 0.5 with
* both terms counted (bench cap_ratio). Equal areas alone gave 3.963 and 3.307.
xcu_ap sum_a_p bot_u_p cap_cmim w=5.72u l=5.72u $ Cu 50.0 fF
xcu_an sum_a_n bot_u_n cap_cmim w=5.72u l=5.72u $ Cu 50.0 fF
xcu_bp sum_b_p bot_u_p cap_cmim w=5.72u l=5.72u $ Cu 50.0 fF
xcu_bn sum_b_n bot_u_n cap_cmim w=5.72u l=5.72u $ Cu 50.0 fF
xc1_ap sum_a_p bot_x1_p cap_cmim w=11.28u l=11.71u $ C1 200.0 fF, weight 4
xc1_an sum_a_n bot_x1_n cap_cmim w=11.28u l=11.71u $ C1 200.0 fF
xc1_bp sum_b_p bot_x1_p cap_cmim w=11.28u l=11.71u $ C1 200.0 fF
xc1_bn sum_b_n bot_x1_n cap_cmim w=11.28u l=11.71u $ C1 200.0 fF
xc2_ap sum_a_p bot_x2_p cap_cmim w=10.24u l=10.74u $ C2 166.6 fF, weight 3.333
xc2_an sum_a_n bot_x2_n cap_cmim w=10.24u l=10.74u $ C2 166.6 fF
xc2_bp sum_b_p bot_x2_p cap_cmim w=10.24u l=10.74u $ C2 166.6 fF
xc2_bn sum_b_n bot_x2_n cap_cmim w=10.24u l=10.74u $ C2 166.6 fF

* threshold +0.5 for comparator A
* One Cth plate of each pair stays on vrefn and the other steps from vrefn to vrefp, which gives the same
* 0.5 V differential step as two opposite plates and needs no switch near vcm.
xth_a_up th_a_n phi2 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ passes vrefp, worst 2.2 kohm on 25 fF
xth_a_down th_a_n reset vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes vrefn, worst 3 kohm on 25 fF
xcth_ap sum_a_p vrefn cap_cmim w=3.95u l=4.11u $ Cth 25.0 fF, half of Cu
xcth_an sum_a_n th_a_n cap_cmim w=3.95u l=4.11u $ Cth 25.0 fF

* threshold -0.5 for comparator B
xth_b_up th_b_p phi2 vrefp vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xth_a_up
xth_b_down th_b_p reset vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xth_a_down
xcth_bp sum_b_p th_b_p cap_cmim w=3.95u l=4.11u $ Cth 25.0 fF
xcth_bn sum_b_n vrefn cap_cmim w=3.95u l=4.11u $ Cth 25.0 fF

* sum and offset-storage reset on phi2e
xphi2eb_n phi2eb phi2e vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inv2 into eight pmos gates, about 25 fF, 70 ps (tables/delay tt)
xphi2eb_p phi2eb phi2e vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ inv2
xsum_a_rp sum_a_p phi2eb vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ worst 1.7 kohm at vrefp, tau 0.9 ns on about 550 fF
xsum_a_rn sum_a_n phi2eb vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xsum_a_rp
xsum_b_rp sum_b_p phi2eb vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xsum_a_rp
xsum_b_rn sum_b_n phi2eb vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xsum_a_rp

* preamplifiers
* The StrongARM input pair draws its channel charge when the strobe rises. On the floating sums that charge came
* back through the signal-dependent plate switches and moved the decision by 5 to 10 mV, so each sum sees only
* the gate of a preamplifier that is on all the time, and the latch kicks the preamplifier output instead.
* The preamplifier offset is cancelled on the coupling capacitors below, so its devices are small and its
* gate load on the sums stays low.
* The strobe pulls both preamplifier outputs down through the coupling capacitors. That pushes the input pair
* towards triode and cuts its gain for the length of the decision, which leaves that fraction of the stored
* offset uncancelled (about 30 % with bare outputs). The 50 fF on each output brings it to about 10 %.
xpre_a_tail pre_a_tail vbn vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.95p ad=5.95p ps=38.7u pd=38.7u $ six vbn bias units, about 72 uA at tt in the wide mode, 2/5 of it narrow and twice it wider
xpre_a_inp pre_a_n sum_a_p pre_a_tail vss sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 6 um2 for gm near weak inversion, its offset is stored
xpre_a_inn pre_a_p sum_a_n pre_a_tail vss sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ matches xpre_a_inp
xpre_a_loadp pre_a_p pre_a_p vdd vdd sg13_lv_pmos w=9u l=0.15u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ diode load, short and wide for a low vsg, so the input pair stays saturated with its gates at vrefp
xpre_a_loadn pre_a_n pre_a_n vdd vdd sg13_lv_pmos w=9u l=0.15u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ matches xpre_a_loadp
xpre_a_crossp pre_a_p pre_a_n vdd vdd sg13_lv_pmos w=8.7u l=0.15u as=2.96p ad=2.96p ps=18.08u pd=18.08u $ 0.97 of the diode for gain, low enough to recover inside a 64 MHz window
xpre_a_crossn pre_a_n pre_a_p vdd vdd sg13_lv_pmos w=8.7u l=0.15u as=2.96p ad=2.96p ps=18.08u pd=18.08u $ matches xpre_a_crossp

xpre_a_cmp pre_a_p vss cap_cmim w=5.72u l=5.72u $ 50 fF, holds the preamplifier outputs against the strobe kick
xpre_a_cmn pre_a_n vss cap_cmim w=5.72u l=5.72u $ matches xpre_a_cmp

xpre_b_tail pre_b_tail vbn vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.95p ad=5.95p ps=38.7u pd=38.7u $ as xpre_a_tail
xpre_b_inp pre_b_n sum_b_p pre_b_tail vss sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as xpre_a_inp
xpre_b_inn pre_b_p sum_b_n pre_b_tail vss sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ as xpre_a_inp
xpre_b_loadp pre_b_p pre_b_p vdd vdd sg13_lv_pmos w=9u l=0.15u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ as xpre_a_loadp
xpre_b_loadn pre_b_n pre_b_n vdd vdd sg13_lv_pmos w=9u l=0.15u as=3.06p ad=3.06p ps=18.68u pd=18.68u $ as xpre_a_loadp
xpre_b_crossp pre_b_p pre_b_n vdd vdd sg13_lv_pmos w=8.7u l=0.15u as=2.96p ad=2.96p ps=18.08u pd=18.08u $ as xpre_a_crossp
xpre_b_crossn pre_b_n pre_b_p vdd vdd sg13_lv_pmos w=8.7u l=0.15u as=2.96p ad=2.96p ps=18.08u pd=18.08u $ as xpre_a_crossp

xpre_b_cmp pre_b_p vss cap_cmim w=5.72u l=5.72u $ as xpre_a_cmp
xpre_b_cmn pre_b_n vss cap_cmim w=5.72u l=5.72u $ as xpre_a_cmp

* output offset storage
* While phi2e holds both sums at vrefp, the comparator side of each coupling capacitor is tied to vrefp, so the
* capacitor stores the preamplifier's own output offset. The ties open on the same phi2eb edge as the sum
* resets, and the plates keep their reset levels until phi2 falls, so the sums do not move before the ties open.
xaz_a_cp pre_a_p cmp_a_p cap_cmim w=8u l=8u $ 96 fF, several times the StrongARM input
xaz_a_cn pre_a_n cmp_a_n cap_cmim w=8u l=8u $ matches xaz_a_cp
xaz_a_rp cmp_a_p phi2eb vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ worst about 5 kohm at vrefp, tau near 0.75 ns, settles the latch reset in the 4 ns left of a 64 MHz window
xaz_a_rn cmp_a_n phi2eb vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xaz_a_rp
xaz_b_cp pre_b_p cmp_b_p cap_cmim w=8u l=8u $ as xaz_a_cp
xaz_b_cn pre_b_n cmp_b_n cap_cmim w=8u l=8u $ as xaz_a_cp
xaz_b_rp cmp_b_p phi2eb vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xaz_a_rp
xaz_b_rn cmp_b_n phi2eb vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xaz_a_rp

* comparator clock
* The StrongARMs are reset inside the offset-storage window, so no latch reset disturbs the floating coupling
* capacitors between storage and strobe. The reset waits for a late copy of phi2e, which leaves the decision
* about 4 ns after phi2e rises (scaled with the mode by vbn, like the clock), and the decision lines are held
* through phi2 by their own latches below.
xlate_pre late_b phi1b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge in phi1, so the late phase stays high through the gap after phi2e
xlate_sw late_b phi2e late_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ discharge only while phi2e is high
xlate_src late_mid vbn vss vss sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a fraction of one vbn unit sets the delay
xlate_cap late_b vss cap_cmim w=3u l=3u $ delay capacitor
* Three inverters square the slow ramp on late_b before it reaches the nor, which loads it with 9 um of gate.
xlate_inv_n late_c late_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inv1, small on the slow ramp to limit crowbar current
xlate_inv_p late_c late_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inv1
xlate_buf1_n late_d late_c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inv1
xlate_buf1_p late_d late_c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inv1
xlate_buf2_n phi2e_late late_d vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ inv3 into the nor
xlate_buf2_p phi2e_late late_d vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ inv3

xclk_na sa_clk phi1e vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor2 into two comparator clocks and wire, about 45 fF
xclk_nb sa_clk phi2e_late vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor2
xclk_pa clk_mid phi2e_late vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ stacked pull-up, the rising edge starts the decision
xclk_pb sa_clk phi1e clk_mid vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ stacked pull-up, phi1e nearest the output

xcomp_a cmp_a_p cmp_a_n sa_clk out_a_p out_a_n vdd vss comparator
xcomp_b cmp_b_p cmp_b_n sa_clk out_b_p out_b_n vdd vss comparator

* decision line hold, nor latches set by the comparator and cleared by phi1e
xda_p_n1 da_p phi1e vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor2 into the dac nands, sr latch and wire, about 30 fF
xda_p_n2 da_p hold_a_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor2
xda_p_p1 da_p_mid phi1e vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ stacked pull-up, 6 um each for the 30 fF line
xda_p_p2 da_p hold_a_p da_p_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ stacked pull-up
xhold_a_p_n1 hold_a_p out_a_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor2 into one line gate pair, about 10 fF
xhold_a_p_n2 hold_a_p da_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding side, minimum width
xhold_a_p_p1 hold_a_p_mid da_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pull-up
xhold_a_p_p2 hold_a_p out_a_p hold_a_p_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pull-up

xda_n_n1 da_n phi1e vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xda_p_n1
xda_n_n2 da_n hold_a_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xda_p_n1
xda_n_p1 da_n_mid phi1e vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xda_p_p1
xda_n_p2 da_n hold_a_n da_n_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xda_p_p1
xhold_a_n_n1 hold_a_n out_a_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xhold_a_p_n1
xhold_a_n_n2 hold_a_n da_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xhold_a_p_n2
xhold_a_n_p1 hold_a_n_mid da_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xhold_a_p_p1
xhold_a_n_p2 hold_a_n out_a_n hold_a_n_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xhold_a_p_p1

xdb_p_n1 db_p phi1e vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xda_p_n1
xdb_p_n2 db_p hold_b_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xda_p_n1
xdb_p_p1 db_p_mid phi1e vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xda_p_p1
xdb_p_p2 db_p hold_b_p db_p_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xda_p_p1
xhold_b_p_n1 hold_b_p out_b_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xhold_a_p_n1
xhold_b_p_n2 hold_b_p db_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xhold_a_p_n2
xhold_b_p_p1 hold_b_p_mid db_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xhold_a_p_p1
xhold_b_p_p2 hold_b_p out_b_p hold_b_p_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xhold_a_p_p1

xdb_n_n1 db_n phi1e vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xda_p_n1
xdb_n_n2 db_n hold_b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xda_p_n1
xdb_n_p1 db_n_mid phi1e vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xda_p_p1
xdb_n_p2 db_n hold_b_n db_n_mid vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xda_p_p1
xhold_b_n_n1 hold_b_n out_b_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xhold_a_p_n1
xhold_b_n_n2 hold_b_n db_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xhold_a_p_n2
xhold_b_n_p1 hold_b_n_mid db_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xhold_a_p_p1
xhold_b_n_p2 hold_b_n out_b_n hold_b_n_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xhold_a_p_p1

* output latches, nor sr set by the p line and cleared by the n line
xqa_n1 qa da_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor2 into 20 fF
xqa_n2 qa qa_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nor2
xqa_p1 qa_mid da_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ stacked pull-up, 3 um each for about 150 ps into 20 fF (tables/delay tt)
xqa_p2 qa qa_hold qa_mid vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ stacked pull-up
xqah_n1 qa_hold da_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding side, loads only the qa gate pair, minimum width
xqah_n2 qa_hold qa vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding side, loads only the qa gate pair, minimum width
xqah_p1 qa_hold_mid da_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holding-side pull-up, one small gate to drive
xqah_p2 qa_hold qa qa_hold_mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holding-side pull-up, one small gate to drive

xqb_n1 qb db_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xqa_n1
xqb_n2 qb qb_hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xqa_n2
xqb_p1 qb_mid db_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xqa_p1
xqb_p2 qb qb_hold qb_mid vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xqa_p2
xqbh_n1 qb_hold db_p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding side, loads only the qb gate pair, minimum width
xqbh_n2 qb_hold qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holding side, loads only the qb gate pair, minimum width
xqbh_p1 qb_hold_mid db_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holding-side pull-up, one small gate to drive
xqbh_p2 qb_hold qb qb_hold_mid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holding-side pull-up, one small gate to drive

* wire
cw_sum_a_p sum_a_p vss 5f
cw_sum_a_n sum_a_n vss 5f
cw_sum_b_p sum_b_p vss 5f
cw_sum_b_n sum_b_n vss 5f
cw_cmp_a_p cmp_a_p vss 2f
cw_cmp_a_n cmp_a_n vss 2f
cw_cmp_b_p cmp_b_p vss 2f
cw_cmp_b_n cmp_b_n vss 2f
cw_sa_clk sa_clk vss 5f
cw_da_p da_p vss 10f
cw_da_n da_n vss 10f
cw_db_p db_p vss 10f
cw_db_n db_n vss 10f

.ends quantizer
