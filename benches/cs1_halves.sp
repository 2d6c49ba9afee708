inis-dual cs1_halves: charge gain of each Cs1 half, integrator1 held in phi2
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 dvdd=1.2
.param wider=0
.param period=31.25n edge=100p
.param reset_cycles=16
.param stop_clock={reset_cycles * period}
.param release={stop_clock + 5n}
.param step_a={stop_clock + 40n}
.param step_b={step_a + 80n}
.param tstop={step_b + 80n}
.csparam step_a={step_a}
.csparam step_b={step_b}
.csparam tstop={tstop}
.csparam vref={vrefp - vrefn}

* supply and references, decoupled as in dsm_core
vsupply vdd 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 50
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 50
vvcm_source vcm_s 0 {vcm}
rvcm vcm_s vcm 50
xdecap_p1 vrefp 0 cap_cmim w=58u l=58u
xdecap_p2 vrefp 0 cap_cmim w=58u l=58u
xdecap_n1 vrefn 0 cap_cmim w=58u l=58u
xdecap_n2 vrefn 0 cap_cmim w=58u l=58u
xdecap_c1 vcm 0 cap_cmim w=58u l=58u
xdecap_c2 vcm 0 cap_cmim w=58u l=58u

* reference current, 10 uA from a 1 Mohm, 1 pF source
iiref 0 iref 10u
riref iref 0 1meg
ciref iref 0 1p

* The clock runs through reset and then stays low, so phi2 is held for both steps. OTA1's output
* common mode starts near vdd and takes about ten cycles of the switched-capacitor CMFB to settle,
* and it no longer settles once the clock stops, so the clock runs 16 cycles first.
vclk clk_s 0 pulse(0 {dvdd} 0 {edge} {edge} {period/2 - edge} {period} {reset_cycles})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 {dvdd} {release} {dvdd} {release + edge} 0)
rrst rst_s rst 1k

* Narrow mode keeps Cg off the top plates. The input sits at zero.
vnarrow narrow_s 0 {dvdd}
rnarrow narrow_s narrow 1k
vwider wider_s 0 {wider * dvdd}
rwider wider_s wider 1k
vinp_source vinp_s 0 {vcm}
rinp vinp_s vinp 50
vinn_source vinn_s 0 {vcm}
rinn vinn_s vinn 50
vx2p x2p_s 0 {vcm}
rx2p x2p_s x2p 1k
vx2n x2n_s 0 {vcm}
rx2n x2n_s x2n 1k

* Decisions start at v = 0 (half A straight, half B crossed). Half A turns crossed at step_a and
* half B straight at step_b, each line falling 1 ns before the other rises, so x1 goes out by one
* half's charge and comes back by the other's over the same range.
vda_p da_p_s 0 pwl(0 {dvdd} {step_a} {dvdd} {step_a + edge} 0)
rda_p da_p_s da_p 1k
vda_n da_n_s 0 pwl(0 0 {step_a + 1n} 0 {step_a + 1n + edge} {dvdd})
rda_n da_n_s da_n 1k
vdb_p db_p_s 0 pwl(0 0 {step_b + 1n} 0 {step_b + 1n + edge} {dvdd})
rdb_p db_p_s db_p 1k
vdb_n db_n_s 0 pwl(0 {dvdd} {step_b} {dvdd} {step_b + edge} 0)
rdb_n db_n_s db_n 1k

.include $ROOT/blocks/clock_gen.spice
.include $ROOT/blocks/bias_gen.spice
xclock clk phi1 phi1b phi1e phi2 phi2b phi2e strobe vdd 0 clock_gen
xbias iref narrow wider vbp vbpc vbn vbnc vdd 0 bias_gen
xint1 vinp vinn x2p x2n da_p da_n db_p db_n x1p x1n vrefp vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd 0 integrator1

* In phi2 integrator2 and the quantizer leave only open switches and wire on x1.
xload_p x1p 0 cap_cmim w=5.6u l=5.6u
xload_n x1n 0 cap_cmim w=5.6u l=5.6u
cload_strobe strobe 0 20f

* Tolerances well below the 25 uV that 0.01 % of the step needs. vntol is 1 uV, because at 0.1 uV
* the operating point of the extracted integrator1 failed under every homotopy.
.option method=trap reltol=1e-5 abstol=1e-13 vntol=1e-6 chgtol=1e-17
.save v(x1p) v(x1n)
.tran 20p {tstop} 0 100p

.control
set num_threads=1
run
wrdata halves.txt v(x1p) v(x1n)
echo "step_a $&step_a" > record.txt
echo "step_b $&step_b" >> record.txt
echo "end $&tstop" >> record.txt
echo "vref $&vref" >> record.txt
rusage time
.endc
.end
