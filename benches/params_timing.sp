inis-dual params_timing: DAC connection against the fall of phi2 in the running modulator
* Reset ends one cycle before the two measured decisions, because no DAC switch closes in reset.
* From zero states at dc_input 0.25, y is 0.25 and then 0.75, so comparator A decides with 0.25
* of Vref to spare both times and comparator B with more. The comparators, the decision lines
* and the DAC drivers run as in the modulator.
.include $ROOT/benches/frontend.spice
.param narrow=0 wider=0 dc_input=0.25 cycles=2.5
.param reset_cycles=1
.param tstop={clock_start + (cycles + 0.75) * period}

.csparam tstop={tstop}
.option method=trap reltol=1e-3
.save v(vdd) v(xcore.phi2) v(xcore.xint1.connect_a_straight) v(xcore.xint1.connect_a_crossed)
+ v(xcore.xint1.connect_b_straight) v(xcore.xint1.connect_b_crossed)
.tran 20p {tstop} 0 {max_step}

.control
set num_threads=1
run
wrdata timing.txt v(xcore.phi2) v(xcore.xint1.connect_a_straight) v(xcore.xint1.connect_a_crossed) v(xcore.xint1.connect_b_straight) v(xcore.xint1.connect_b_crossed)
let supply = v(vdd)[0]
echo "supply_v = $&supply"
rusage time
.endc
.end
