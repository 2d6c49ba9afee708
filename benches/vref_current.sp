inis-dual reference current at v = 0: mean VREFP current into integrator1 during phi2
.param wider=0
.param period={wider > 0.5 ? 15.625n : 31.25n} edge=100p
.param reset_cycles=2 cycles=8
.param release={reset_cycles * period}
.param tstop={cycles * period}
.csparam period={period}
.csparam cycles={cycles}

.include $ROOT/benches/supplies.spice
vsense_refp vrefp vrefp_int1 0

* clock, wide mode, reset
vclk clk_s 0 pulse(0 {dvdd} {period/2} {edge} {edge} {period/2 - edge} {period})
rclk clk_s clk 50
vnarrow narrow_s 0 0
rnarrow narrow_s narrow 1k
vwider wider_s 0 {wider * dvdd}
rwider wider_s wider 1k
vrst rst_s 0 pwl(0 {dvdd} {release} {dvdd} {release + edge} 0)
rrst rst_s rst 1k

* zero input
rinp vcm vinp 50
rinn vcm vinn 50

* Comparator A decides 1 and comparator B decides 0 in every cycle. Both lines follow the strobe,
* which gives the return-to-zero timing of a comparator with no delay.
rda_p strobe da_p 1k
rda_n da_n 0 1k
rdb_p db_p 0 1k
rdb_n strobe db_n 1k

* integrator1, its clock and bias, and its next stage
xclock clk phi1 phi1b phi1e phi2 phi2b phi2e strobe vdd 0 clock_gen
xbias iref narrow wider vbp vbpc vbn vbnc vdd 0 bias_gen
xint1 vinp vinn x2p x2n da_p da_n db_p db_n x1p x1n vrefp_int1 vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd 0 integrator1
xint2 x1p x1n x2p x2n vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e rst vdd 0 integrator2

* feedforward load of the quantizer, two comparators
cff_x1p x1p 0 400f
cff_x1n x1n 0 400f
cff_x2p x2p 0 334f
cff_x2n x2n 0 334f

* wire between blocks, as in dsm_core
cwire_phi1 phi1 0 30f
cwire_phi1b phi1b 0 30f
cwire_phi1e phi1e 0 30f
cwire_phi2 phi2 0 30f
cwire_phi2b phi2b 0 30f
cwire_phi2e phi2e 0 30f
cwire_strobe strobe 0 20f
cwire_da_p da_p 0 10f
cwire_da_n da_n 0 10f
cwire_db_p db_p 0 10f
cwire_db_n db_n 0 10f

vhalf half 0 {dvdd / 2}

.option method=trap reltol=1e-3
.save i(vsense_refp) v(phi2) v(half)
.tran 20p {tstop} 0 50p

.control
set num_threads=1
run

* mean over the phi2 windows of the last four cycles
let stop = cycles * period
let start = stop - 4 * period
let in_phi2 = v(phi2) gt v(half)
let drawn = i(vsense_refp) * in_phi2
meas tran charge integ drawn from=$&start to=$&stop
meas tran phi2_time integ in_phi2 from=$&start to=$&stop
let iref_phi2_ua = 1e6 * charge / phi2_time
echo "iref_phi2_ua = $&iref_phi2_ua"
rusage time
.endc
.end
