inis-dual offset: input-referred offset of the first integrator from the drift of x1 at zero input
.param narrow=0 wider=0
.param period={wider > 0.5 ? 15.625n : narrow > 0.5 ? 78.125n : 31.25n}
.param edge=100p
.param reset_cycles=4 cycles=24
.param release={reset_cycles * period}
.param tstop={(reset_cycles + cycles) * period + 1n}
.csparam period={period}
.csparam reset_cycles={reset_cycles}
.csparam cycles={cycles}

.include $ROOT/benches/supplies.spice

* clock from the first rising edge, mode, reset
vclk clk_s 0 pulse(0 {dvdd} 0 {edge} {edge} {period/2 - edge} {period})
rclk clk_s clk 50
vnarrow narrow_s 0 {narrow * dvdd}
rnarrow narrow_s narrow 1k
vwider wider_s 0 {wider * dvdd}
rwider wider_s wider 1k
vrst rst_s 0 pwl(0 {dvdd} {release} {dvdd} {release + edge} 0)
rrst rst_s rst 1k

* zero input
rinp vcm vinp 50
rinn vcm vinn 50

* v = 0 in every cycle: comparator A decides 1 and comparator B decides 0, both lines following
* the strobe as a comparator with no delay would (return to zero)
rda_p strobe da_p 1k
rda_n da_n 0 1k
rdb_p db_p 0 1k
rdb_n strobe db_n 1k

* x2 held at zero, so the resonator adds no drift of its own
rx2p vcm x2p 1k
rx2n vcm x2n 1k

* integrator1, its clock and bias, and its next stage
.include $ROOT/blocks/clock_gen.spice
.include $ROOT/blocks/bias_gen.spice
.include $ROOT/blocks/integrator2.spice
xclock clk phi1 phi1b phi1e phi2 phi2b phi2e strobe vdd 0 clock_gen
xbias iref narrow wider vbp vbpc vbn vbnc vdd 0 bias_gen
xint1 vinp vinn x2p x2n da_p da_n db_p db_n x1p x1n vrefp vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd 0 integrator1
xint2 x1p x1n x2_out_p x2_out_n vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e rst vdd 0 integrator2

* feedforward load of the quantizer, two comparators
cff_x1p x1p 0 400f
cff_x1n x1n 0 400f
cff_x2p x2_out_p 0 334f
cff_x2n x2_out_n 0 334f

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
cwire_vbp vbp 0 20f
cwire_vbpc vbpc 0 20f
cwire_vbn vbn 0 20f
cwire_vbnc vbnc 0 20f

vhalf half 0 {dvdd / 2}

.option method=trap reltol=1e-3
.save v(x1p) v(x1n) v(half)
.tran 20p {tstop} 0 {period / 64}

.control
set num_threads=1
run
wrdata offset.txt v(x1p) v(x1n)
let first = (reset_cycles + 1) * period - 1n
let supply = v(half)[0] * 2
echo "period $&period" > record.txt
echo "first_sample $&first" >> record.txt
echo "cycles $&cycles" >> record.txt
echo "vdd $&supply" >> record.txt
rusage time
.endc
.end
