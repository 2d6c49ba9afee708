* second integrator of the modulator, with OTA2

.include ota2.spice

.subckt integrator2 x1p x1n outp outn vrefn vcm vbp vbpc vbn vbnc phi1 phi1b phi1e phi2 phi2b phi2e rst vdd vss

* amplifier, summing node sum_p feeds outp
xota sum_n sum_p outp outn vcm vbp vbpc vbn vbnc phi1 phi1b phi2 phi2b vdd vss ota2

* capacitors
xcip sum_p outp cap_cmim w=18.21u l=18.21u $ 0.5 pF (area plus edge term)
xcin sum_n outn cap_cmim w=18.21u l=18.21u $ matched to xcip
xcsp top_p bottom_p cap_cmim w=14.09u l=14.09u $ 0.3 pF, b2 = Cs2/Ci2 = 0.6
xcsn top_n bottom_n cap_cmim w=14.09u l=14.09u $ matched to xcsp

* x1 onto the bottom plates in phi1
xsample_pn bottom_p phi1 x1p vss sg13_lv_nmos w=32u l=0.13u ng=2 as=8.16p ad=8.16p ps=49.02u pd=49.02u $ gate pair worst 3.9 kohm near 0.55 V (ss, 1.08 V, -40 C), tau 1.3 ns on 0.33 pF, 5.3 tau in a 64 MHz phase
xsample_pp bottom_p phi1b x1p vdd sg13_lv_pmos w=64u l=0.13u ng=4 as=13.6p ad=13.6p ps=81.7u pd=81.7u $ twice the NMOS for a flat on-resistance
xsample_nn bottom_n phi1 x1n vss sg13_lv_nmos w=32u l=0.13u ng=2 as=8.16p ad=8.16p ps=49.02u pd=49.02u $ matched to xsample_pn
xsample_np bottom_n phi1b x1n vdd sg13_lv_pmos w=64u l=0.13u ng=4 as=13.6p ad=13.6p ps=81.7u pd=81.7u $ matched to xsample_pp

* bottom plates shorted in phi2
xshort_n bottom_p phi2 bottom_n vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ gate pair worst 7.7 kohm (ss, 1.08 V, -40 C), tau 1.3 ns on the two Cs2 in series with the plate parasitics
xshort_p bottom_p phi2b bottom_n vdd sg13_lv_pmos w=32u l=0.13u ng=2 as=8.16p ad=8.16p ps=49.02u pd=49.02u $ twice the NMOS for a flat on-resistance

* top plates to vrefn in phi1e, to the summing nodes in phi2
xtopp top_p phi1e vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.81 kohm at 0.29 V (slow_cold), tau 0.27 ns on Cs2
xtopn top_n phi1e vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xtopp
xsump top_p phi2 sum_p vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.81 kohm at 0.29 V (slow_cold), tau 0.27 ns on Cs2
xsumn top_n phi2 sum_n vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xsump

* reset, summing nodes to vrefn and a differential short at the outputs
xrst_sum_p sum_p rst vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.2 kohm at 0.29 V (slow_cold)
xrst_sum_n sum_n rst vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xrst_sum_p
xrst_outn outp rst outn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate pair worst 62 kohm near 0.55 V (slow_cold), Ci2 cleared in 16 cycles
xrst_outp outp rst_b outn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS for a flat on-resistance
xrstb_n rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static gate drive, minimum size
xrstb_p rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static gate drive, minimum size

* wire
cwire_sum_p sum_p vss 3f
cwire_sum_n sum_n vss 3f
cwire_vrefn vrefn vss 10f
cwire_phi1 phi1 vss 10f
cwire_phi1b phi1b vss 10f
cwire_phi2 phi2 vss 5f

.ends integrator2
