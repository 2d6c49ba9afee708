* Sources of the dsm_core decks. Every input reaches the core through a source
* impedance with real edges; the decks set the params below.

.param narrow=0 wider=0 dc_input=0 amplitude=0 tone=1 reset_cycles=4
.param ramp=1n ramp_from=1
.param period={wider > 0.5 ? 15.625n : narrow > 0.5 ? 78.125n : 31.25n}
.param edge=100p
.param max_step={period / 64}
.param guard_hz=700meg guard_width={wider > 0.5 ? 6n : narrow > 0.5 ? 11n : 7n}
.param clock_start={period}
* level at which the clock rests before clock_start (0 low, 1 high)
.param clock_rest=0
.param release={clock_start + reset_cycles * period}
.param overload=0 overload_cycles=32
.param overload_end={release + overload_cycles * period}

* supply and references, flat unless a deck ramps them from ramp_from
vsupply vdd 0 pwl(0 {ramp_from * vdd} {ramp} {vdd})
vrefp_source vrefp_s 0 pwl(0 {ramp_from * vrefp} {ramp} {vrefp})
rrefp vrefp_s vrefp 50
vrefn_source vrefn_s 0 pwl(0 {ramp_from * vrefn} {ramp} {vrefn})
rrefn vrefn_s vrefn 50
vvcm_source vcm_s 0 pwl(0 {ramp_from * vcm} {ramp} {vcm})
rvcm vcm_s vcm 50

* reference current, 10 uA from a 1 Mohm, 1 pF source
iiref 0 iref pwl(0 {ramp_from * 10u} {ramp} 10u)
riref iref 0 1meg
ciref iref 0 1p

* clock, mode and reset
vclk clk_s 0 pulse({clock_rest * vdd} {vdd} {clock_start} {edge} {edge} {period/2 - edge} {period})
rclk clk_s clk 50
vnarrow narrow_s 0 {narrow * vdd}
rnarrow narrow_s narrow 1k
vwider wider_s 0 {wider * vdd}
rwider wider_s wider 1k
vrst rst_s 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rrst rst_s rst 1k

* differential input around vcm, dc_input, amplitude and overload in units of full scale
* The overload step adds to the input from release for overload_cycles, through the same 50 ohm.
vinp_source vinp_t 0 sin({vcm + 0.25 * dc_input} {0.25 * amplitude} {tone} {release})
vinp_overload vinp_s vinp_t pwl(0 0 {release} 0 {release + edge} {0.25 * overload} {overload_end} {0.25 * overload} {overload_end + edge} 0)
rinp vinp_s vinp 50
vinn_source vinn_t 0 sin({vcm - 0.25 * dc_input} {-0.25 * amplitude} {tone} {release})
vinn_overload vinn_s vinn_t pwl(0 0 {release} 0 {release + edge} {-0.25 * overload} {overload_end} {-0.25 * overload} {overload_end + edge} 0)
rinn vinn_s vinn 50

* Time-step guard, on a node of its own. The quantizer times its late comparator phase itself, so no
* source breakpoint marks that edge, and a long step across it stopped runs with "timestep too small".
* From each fall of the clock for guard_width the truncation error of the two guard capacitors holds
* the step near 0.2 ns (two phases, so that one of them binds where the other crosses zero).
* Over the four corners the edge comes 2.3 to 5.5 ns after the fall in the wide mode and 3.7 to 8.6 ns
* in the narrow mode (clock_gap deck, schematic quantizer), so the window keeps 1.5 ns and 2.4 ns to
* spare. Elsewhere the step may grow to max_step.
vguard_window guard_window 0 pulse(0 1 {clock_start + period / 2} {edge} {edge} {guard_width} {period})
bguard_sin guard_sin 0 v = v(guard_window) * sin({2 * pi * guard_hz} * time)
bguard_cos guard_cos 0 v = v(guard_window) * cos({2 * pi * guard_hz} * time)
cguard_sin guard_sin 0 1p
cguard_cos guard_cos 0 1p
