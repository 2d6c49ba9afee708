* bootstrapped NMOS sampling switch, conducts while clk is high

.subckt boot_switch in out clk clkb vdd vss

* sampling device
xmain out gate in vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ worst Ron 0.33 kohm (slow_cold, 0.91 V) and 0.21 kohm (tt), tau 0.25 ns on 0.75 pF

* boot capacitor and its recharge in clk low
xcboot boot_top boot_bottom cap_cmim w=10u l=10u $ 152 fF, about eight times the gate load, so charge sharing costs 0.12 to 0.14 V of drive
xrecharge_bottom boot_bottom clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges the boot capacitor to within 1 mV in 3 ns at slow_cold, of a 6.9 ns phase at 64 MHz
xrecharge_top boot_top gate vdd boot_top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xrecharge_bottom, well tied to boot_top because it rises above vdd

* gate lift in clk high
xlift_bottom boot_bottom gate in vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries the gate charge from the input, twice minimum for a fast turn-on
xlift_top gate pass_gate boot_top boot_top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ charges the switch gate, rise time about 0.3 ns
xpass_on pass_gate clk boot_bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one small gate, minimum size
xpass_off pass_gate clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one small gate, minimum size

* gate discharge in clk low
xdischarge_cascode gate vdd discharge vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the drain of xdischarge below vdd while the gate sits at vin + vdd
xdischarge discharge clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the switch off within 0.2 ns

.ends boot_switch
