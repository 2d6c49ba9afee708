* Sources of the dsm_core decks. Every input reaches the core through a source
* impedance with real edges; the decks set the params below.

.param narrow=0 dc_input=0 amplitude=0 tone=1 reset_cycles=4
.param ramp=1n ramp_from=1
.param period={narrow > 0.5 ? 78.125n : 31.25n}
.param edge=100p
.param clock_start={period}
.param release={clock_start + reset_cycles * period}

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
vclk clk_s 0 pulse(0 {vdd} {clock_start} {edge} {edge} {period/2 - edge} {period})
rclk clk_s clk 50
vnarrow narrow_s 0 {narrow * vdd}
rnarrow narrow_s narrow 1k
vrst rst_s 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rrst rst_s rst 1k

* differential input around vcm, dc_input and amplitude in units of full scale
vinp_source vinp_s 0 sin({vcm + 0.25 * dc_input} {0.25 * amplitude} {tone} {release})
rinp vinp_s vinp 50
vinn_source vinn_s 0 sin({vcm - 0.25 * dc_input} {-0.25 * amplitude} {tone} {release})
rinn vinn_s vinn 50

