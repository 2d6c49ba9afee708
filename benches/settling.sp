inis-dual settling: first integrator, full-scale step at 32 MHz (64 MHz with wider = 1) into its real load
.param wider=0
.param period={wider > 0.5 ? 15.625n : 31.25n} edge=100p
.param reset_cycles={wider > 0.5 ? 40 : 24}
.param release={reset_cycles * period}
.param stop_clock={(reset_cycles + 2) * period}
.param tstop={stop_clock + 90n}
.csparam period={period}
.csparam reset_cycles={reset_cycles}

.include $ROOT/benches/supplies.spice

* The clock runs for the reset cycles and the two step cycles, then stays low, so the step's phi2 is held.
* Its next rising edge would come half a period after the last falling one (15.6 ns, or 7.8 ns with
* wider = 1), later than the 0.4 Ts sample (12.5 or 6.25 ns after phi2 rises), so this one run gives
* both the sample and the held final value. Reset, the input step and the stop all count in periods.
* The operating point leaves the OTA outputs near vdd, and the switched-capacitor CMFB brings the
* common mode down in about 16 cycles at slow_cold. The wide mode gets 24 reset cycles and the wider
* mode 40, so the step starts from a settled common mode: at 64 MHz it undershoots vcm by 30 mV near
* cycle 20 at slow_hot and sf_hot and is flat to 0.1 mV from cycle 34. After 10 cycles at 64 MHz the
* outputs still sat 0.3 V high and the PMOS side of OTA1 in triode, which read 2.9 % in place of 0.6 %;
* after 24 the common mode still moved by 5 mV a cycle, which read 0.878 % in place of 0.913 %. At
* 32 MHz on Magic's netlist at slow_hot the common mode began to fall only after 7 of 10 cycles
* (rshunt 1e10) and the step read 0.67 %; 24 and 40 cycles give the same wide figure.
vclk clk_s 0 pulse(0 {dvdd} 0 {edge} {edge} {period/2 - edge} {period} {reset_cycles + 2})
rclk clk_s clk 50
vnarrow narrow_s 0 0
rnarrow narrow_s narrow 1k
vwider wider_s 0 {wider * dvdd}
rwider wider_s wider 1k
vrst rst_s 0 pwl(0 {dvdd} {release} {dvdd} {release + edge} 0)
rrst rst_s rst 1k

* The first step cycle takes x1' from 0 to -0.5 (input -FS, DAC at 0) and the second from -0.5 to +0.5
* (input +FS, DAC at -1). The quantizer's own input is held at zero, so its decisions are 0 and then -1.
vinp_source vinp_s 0 pwl(0 {vcm - 0.25} {stop_clock - 1.25 * period} {vcm - 0.25} {stop_clock - 1.25 * period + edge} {vcm + 0.25})
rinp vinp_s vinp 50
vinn_source vinn_s 0 pwl(0 {vcm + 0.25} {stop_clock - 1.25 * period} {vcm + 0.25} {stop_clock - 1.25 * period + edge} {vcm - 0.25})
rinn vinn_s vinn 50
rquant_p vcm quant_inp 50
rquant_n vcm quant_inn 50

* the loop filter and its load, as in dsm_core
* Where these blocks are cells of the configuration, signoff drops these copies and supplies its own.
.include $ROOT/blocks/clock_gen.spice
.include $ROOT/blocks/bias_gen.spice
.include $ROOT/blocks/integrator2.spice
.include $ROOT/blocks/quantizer.spice
xclock clk phi1 phi1b phi1e phi2 phi2b phi2e strobe vdd 0 clock_gen
xbias iref narrow wider vbp vbpc vbn vbnc vdd 0 bias_gen
xint1 vinp vinn x2p x2n da_p da_n db_p db_n x1p x1n vrefp vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e narrow rst vdd 0 integrator1
xint2 x1p x1n x2p x2n vrefn vcm vbp vbpc vbn vbnc
+ phi1 phi1b phi1e phi2 phi2b phi2e rst vdd 0 integrator2
xquant quant_inp quant_inn x1p x1n x2p x2n vrefp vrefn vcm vbn phi1 phi1b phi1e phi2 phi2b phi2e
+ da_p da_n db_p db_n qa qb vdd 0 quantizer
cload_qa qa 0 20f
cload_qb qb 0 20f

* wire between blocks, as in dsm_core
cwire_phi1 phi1 0 30f
cwire_phi1b phi1b 0 30f
cwire_phi1e phi1e 0 30f
cwire_phi2 phi2 0 30f
cwire_phi2b phi2b 0 30f
cwire_phi2e phi2e 0 30f
cwire_strobe strobe 0 20f
cwire_x1p x1p 0 10f
cwire_x1n x1n 0 10f
cwire_x2p x2p 0 10f
cwire_x2n x2n 0 10f
cwire_da_p da_p 0 10f
cwire_da_n da_n 0 10f
cwire_db_p db_p 0 10f
cwire_db_n db_n 0 10f
cwire_vbp vbp 0 20f
cwire_vbpc vbpc 0 20f
cwire_vbn vbn 0 20f
cwire_vbnc vbnc 0 20f

* half supply for the edge measures
vhalf half 0 {dvdd / 2}

* Time-step guard, on nodes of their own. The reset cycles only settle the common mode and the held
* tail only gives the final value, so they run at a 0.2 ns maximum step, the step that the modulator
* decks keep across the quantizer's self-timed late edge. From half a period before release until half a
* period after the clock stops, two gated sines in quadrature hold the step near 50 ps through their
* capacitors' truncation error (at 2.8 GHz; 700 MHz holds the modulator decks near 0.2 ns), so both
* step cycles, the start value and the 0.4 Ts sample are taken as with a 50 ps maximum step everywhere.
.param guard_hz=2.8g
.param guard_open={release - period / 2}
.param guard_close={stop_clock + period / 2}
vguard_window guard_window 0 pwl(0 0 {guard_open} 0 {guard_open + edge} 1 {guard_close} 1 {guard_close + edge} 0)
bguard_sin guard_sin 0 v = v(guard_window) * sin({2 * pi * guard_hz} * time)
bguard_cos guard_cos 0 v = v(guard_window) * cos({2 * pi * guard_hz} * time)
cguard_sin guard_sin 0 1p
cguard_cos guard_cos 0 1p
.option method=trap reltol=1e-3
.save v(x1p) v(x1n) v(x2p) v(x2n) v(phi2) v(half) v(da_n) v(db_n)
.tran 20p {tstop} 0 0.2n

.control
set num_threads=1
run
wrdata settling.txt v(x1p) v(x1n) v(phi2) v(da_n) v(db_n)
let steps = reset_cycles + 2
let supply = v(half)[0] * 2
echo "period $&period" > record.txt
echo "step_edge $&steps" >> record.txt
echo "vdd $&supply" >> record.txt
rusage time
.endc
.end
