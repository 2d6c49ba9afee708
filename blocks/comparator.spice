* strongarm latch comparator with return-to-zero outputs

.subckt comparator inp inn strobe outp outn vdd vss

* tail and input pair
xtail tail strobe vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ strong tail for speed, decides 1 mV on the sum nodes inside the 64 MHz window at slow_hot
xin_p stage_p inp tail vss sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 4 um2, its offset is divided by the preamplifier gain of 5 to 8
xin_n stage_n inn tail vss sg13_lv_nmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches xin_p

* latch
xlatch_np latch_n latch_p stage_p vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 um2, second offset term, also divided by the preamplifier gain
xlatch_nn latch_p latch_n stage_n vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xlatch_np
xlatch_pp latch_n latch_p vdd vdd sg13_lv_pmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1.2 um2 for matching, strong enough that both latch nodes never sag to the output threshold
xlatch_pn latch_p latch_n vdd vdd sg13_lv_pmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matches xlatch_pp

* reset while strobe is low
xreset_lp latch_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets 20 fF well inside the 15 ns low time
xreset_ln latch_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xreset_lp
xreset_sp stage_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xreset_lp
xreset_sn stage_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xreset_lp

* return-to-zero outputs
xout_pn outp latch_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ threshold below mid-supply so a sagging latch node does not glitch the line
xout_pp outp latch_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the dac nands, sr latch and wire, about 30 fF in 100 ps at tt
xout_nn outn latch_p vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xout_pn
xout_np outn latch_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xout_pp

.ends comparator
