# inis-dual

inis-dual is a three-mode baseband delta-sigma modulator for a multi-standard
radio receiver on IHP SG13G2. It is a second-order, single-loop, fully
differential switched-capacitor modulator with a three-level quantizer, built
as a low-distortion feedforward (CIFF) loop with unity signal transfer. The
feedforward sum is formed passively on capacitors at the quantizer input, so
there is no summing amplifier. One circuit serves all three modes: the mode
pins scale the bias currents and switch a small resonator capacitor, and the
clock changes with the mode. The wider mode runs the wide mode's loop at
twice its clock.

| Mode | Band | Clock | OSR | Target |
|---|---|---|---|---|
| Narrow | 100 kHz | 12.8 MHz | 64 | SNDR at -3 dBFS at least 72 dB |
| Wide | 1 MHz | 32 MHz | 16 | peak SNDR at least 48 dB |
| Wider | 2 MHz | 64 MHz | 16 | peak SNDR at least 48 dB, supply power at most 4.5 mW |

Full scale is +/-0.5 V differential (Vref = VREFP - VREFN = 0.5 V). The
supply range is 1.08 to 1.32 V and the temperature range -40 to 125 C.

## Block diagram

```
 VINP/VINN --4 boot switches--> Cs1 half A, half B --> OTA1 (Ci1) --x1--> Cs2 --> OTA2 (Ci2) --x2--+
               |                  ^ da, db (RZ)           ^ Cg (not narrow) <------------------------+
               +--TG--> Cu ------------------- C1 (x1) ----------------------- C2 (x2) --+--> two passive sums (+Cth, -Cth)
                                                                                         v
 CLK --> clock_gen --> phi1, phi1e, phi2, phi2e, strobe    preamp, comparator A (+0.5)  preamp, comparator B (-0.5)
 IREF, NARROW, WIDER --> bias_gen --> vbp, vbpc, vbn, vbnc        | da_p/da_n            | db_p/db_n
                                                                  +--> SR latch --> QA   +--> SR latch --> QB
                                                                  |                      |
 CLK, RST_N, NARROW_PIN, WIDER_PIN ----------------------> dsm_digital <---------------------+
                                    rst, narrow, wider (to the core), code[1:0], valid, error
```

The output code is v = QA + QB - 1. Each sum drives an always-on
preamplifier biased from vbn, so the StrongARM's kickback never reaches the
floating sum nodes. The preamplifier's own offset is stored on series
capacitors while phi2e holds both sums at vrefp, and the StrongARMs are
reset inside that window. Each comparator drives one half of the first
sampling capacitor through two return-to-zero lines, held through phi2 by
small latches, so a late decision delays the DAC connection and never
applies the previous level.

## Results

Every row below comes from one fresh-clone CI run (`.ci/run` with an empty
HOME and CI=true, commit afc2921, 20:43 to 21:32 on 2026-12-21), which ran
`signoff run` on both configurations. The transistor rows of
`signoff/inis_dual.toml` run on integrator1's extracted layout
(capacitance only, its parallel fingers merged into devices with m by
`make extracted`) with the other blocks as schematics and estimated wire
loads between blocks. The rows of `signoff/integrator1.toml` (the sf_hot
column and every int1_offset figure) run on Magic's extraction finger by
finger, and where a row runs in both configurations the two netlists gave
the same OTA1 figures to the printed digits. The SNDR rows come from the
behavioural model, whose parameters the model bench simulates from the
same cells at the same corner or mismatch sample (`doc/model.rst`). The
logic and flow rows have no analog corner and stand in the tt column.
`doc/datasheet.rst` gives the rows with their margins.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | sf_hot | Source |
|---|---|---|---|---|---|---|---|
| wide_peak_sndr, 1 MHz, peak over -12 to -1 dBFS | >= 48 dB | 52.83 dB | 52.83 dB | 52.71 dB | 52.89 dB | | model, bench model |
| narrow_sndr, 100 kHz, -3 dBFS | >= 72 dB | 77.32 dB | 77.09 dB | 77.83 dB | 77.61 dB | | model, bench model |
| wide_peak_sndr_stretch, narrow_sndr_stretch (printed) | >= 51, >= 76 dB | met | met | met | met | | model |
| wide_peak_sndr_mismatch, 10 samples | >= 48 dB | 51.99 to 53.43 dB | | | | | model, bench model |
| narrow_sndr_mismatch, 10 samples | >= 72 dB | 75.42 to 77.49 dB | | | | | model, bench model |
| model_agreement, 128 cycles from reset, six points a corner | <= 2 % | 0 % | 0 to 0.78 % | 0 % | 0 % | | model against extracted, bench agreement |
| transistor_dc_tracking, six points a corner | <= 2 % | 0 % | 0 to 0.78 % | 0 % | 0 % | | extracted, bench agreement |
| transistor_sndr, wide, 512 cycles at -6 dBFS | >= 40 dB | 57.53 dB | | | | | extracted, bench sine |
| int1_settling, 32 MHz, full-scale step (merged / Magic's netlist) | <= 0.5 % | 0.0020 / 0.0026 % | 0.110 / 0.118 % | 0.102 / 0.116 % | 0.0016 / 0.0017 % | 0.022 % | extracted, bench settling |
| int1_offset, wide / narrow | -0.5 to 0.5 mV | +0.010 / +0.002 mV | +0.011 / +0.003 | +0.014 / +0.006 | +0.008 / +0.0001 | +0.010 / +0.002 | extracted, bench offset |
| ota1_dc_gain, mid swing | >= 55 dB | 64.5 dB | 60.4 dB | 64.0 dB | 66.3 dB | 59.6 dB | extracted, bench ota1_loop |
| ota1_phase_margin | >= 60 deg | 86.9 | 90.3 | 89.5 | 83.7 | 88.8 | extracted |
| ota1_cm_phase_margin | >= 45 deg | 115.0 | 114.7 | 109.0 | 116.3 | 114.8 | extracted |
| ota2_phase_margin | >= 60 deg | 90.1 | 90.4 | 94.5 | 87.2 | | extracted integrator1 with OTA2 schematic, bench ota2_loop |
| ota2_cm_phase_margin | >= 45 deg | 104.8 | 110.7 | 102.2 | 103.9 | | the same |
| startup, CM error 64 cycles after a 1 us ramp | <= 50 mV | 5.0 mV | 21.4 mV | 14.1 mV | 14.1 mV | | extracted, bench startup |
| wide_power | <= 2.5 mW | 2.14 mW | | | | | extracted, bench power |
| narrow_power | <= 1.2 mW | 0.91 mW | | | | | extracted, bench power |
| logic_bench, 2132-cycle stream from the model | 0 failures | 0 | | | | | RTL in Icarus, bench logic |
| logic_reset | 0 unknown outputs | 0 | | | | | RTL in Icarus, bench logic |
| flow_violations | 0 | 0 | | | | | routed logic, bench flow |
| flow_setup_slack, slow and fast Liberty, 5 % derate | >= 0 ns | 12.31 ns | | | | | routed logic, bench flow |
| flow_hold_slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.118 ns | | | | | routed logic, bench flow |
| clock_gap_min, clock_gap_max (project rows) | 0.3 to 1.0 ns | 0.49 to 0.59 | 0.77 to 0.92 | 0.74 to 0.90 | 0.33 to 0.39 | | extracted, bench clock_gap |
| comparator_a/b_offset_sigma, 30 samples (project rows) | <= 0.028 of Vref | 0.0222 / 0.0278 | | | | | schematic, bench comparator_offset |
| integrator1_area (reported) | | 59,148 um2 (170.0 x 347.9 um) | | | | | extracted layout |

The CMFB loop gain of OTA1, which no row holds, is 21.9 to 24.5 dB at the
five corners (ota1_loop on Magic's netlist in the same run), against 5.7
to 9.6 dB before the resize. Supply power is taken from VDD alone; in the same run the 50
ohm reference sources delivered a further 11.5 uW (wide) and 4.6 uW
(narrow), which the power bench prints as reference_uw. Power by block is
in the datasheet. Rows still open are listed in `signoff/pending`, which
CI prints, and `make test` leaves every row at every corner in
`build/signoff/*/report.json`.

In that run pytest passed 247 cases, the symmetry table held all 299 of
its rows and the kit's antenna deck found no violation. `signoff run
signoff/inis_dual.toml` ended SIGNOFF PASS after 2509 s of spec checks and
399 s of faults on 8 cores, with every row met and the three planted
faults caught: the OTA1 cascode bias by ota1_dc_gain at 54.1 dB (slow_hot,
and at one more corner), the units of Cs1 half B drawn 2 um small in
schematic and layout by narrow_sndr at 30.5 dB, and the hold one cycle
short by logic_bench with 12 failures. `signoff run
signoff/integrator1.toml` ended SIGNOFF PASS: DRC, LVS, capacitance
extraction, its rows at five corners on Magic's extracted netlist, and
the planted layout fault caught by LVS. In that clone, which had no
`../shared` beside it, signoff's lock comparison had nothing to compare
(N/A); `signoff lock` in the working tree passed. `.ci/run` took 49
minutes and exited 0, against 77 minutes for the run of 35b2ee1.

The DC runs now agree with the input at 23 of their 24 points (the
exception is one decision in 128 at slow_hot, dc_input -0.25, wide, where
the model agrees with the input and so differs from the transistors by the
same 0.78 %). With the first drawing the wide-mode runs came
out one decision low at 11 of 12 points, which the offset bench traced to
the layout (design notes, Offset of -3.8 mV from one clock line).

### Wider mode (2 MHz at 64 MHz)

The figures below come from the run folders of the fresh-clone CI run of
commit cc75897 (`.ci/run`, empty HOME, CI=true, started 01:42 UTC on
2026-12-22); the table above still gives the run of afc2921 for the wide
and narrow modes. That run holds the wider rows of
`signoff/wider.limits.toml` and `signoff/integrator1_wider.limits.toml`
and the project's rows on reset current, overload and the clock gap in
all three modes. Its clock_gap_max rows read 1.02 to 1.06 ns at slow_hot
and slow_cold in every mode, past the 1.0 ns bound, because the switches
doubled for the 64 MHz phases loaded clock_gen; the commit after it
doubles the clock drivers (0.32 to 0.84 ns at four corners in every mode,
`signoff sim ... clock_gap`, design notes), and no whole CI run has been
made on it.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | sf_hot | Source |
|---|---|---|---|---|---|---|---|
| wider_peak_sndr (model) | >= 48 dB | 52.71 dB | 52.79 dB | 52.57 dB | 52.78 dB | | model |
| transistor_dc_tracking_wider, model_agreement_wider (three DC points) | <= 2 % | 0 / 0 to 0.78 % | 0 / 0 | 0 / 0 | 0 / 0 | | extracted |
| wider_power | <= 4.5 mW | 4.33 mW | | | | | extracted |
| int1_settling_wider (merged / Magic's netlist) | <= 0.5 % | 0.087 / 0.088 % | 0.954 / 0.949 % | 0.518 / 0.517 % | 0.015 / 0.015 % | 0.777 % | extracted, pending |
| ota1_dc_gain_wider | >= 55 dB | 61.8 dB | 56.9 dB | 61.2 dB | 63.7 dB | 55.4 dB | extracted |
| ota1_phase_margin_wider, cm | >= 60, >= 45 deg | 83.2, 118.6 | 86.5, 119.7 | 88.5, 114.8 | 80.5, 119.4 | 85.2, 119.0 | extracted |
| reset_current (three modes, clock low and high) | <= 10 uA | 0.0021 uA | 0.0077 uA | 0.00045 uA | 0.0035 uA | | extracted |
| overload_recovery, wide / wider | <= 16 cycles | 10 / 14 | 13 / 9 | 15 / 9 | 15 / 15 | | extracted |
| overload_mean_code, wide / wider | within 1/16 | 0 / +0.0625 | +0.0625 / 0 | 0 / -0.0625 | 0 / 0 | | extracted |

In the same run the 512-cycle sine at -6 dBFS gave 55.10 dB (wide) and
48.16 dB (wider, row at least 40 dB), the model over 10 mismatch samples
at tt 52.22 to 53.30 dB (wide), 75.54 to 77.42 dB (narrow) and 51.94 to
53.18 dB (wider), and the comparator offset sigma over 30 samples at tt
0.019 (A) and 0.017 (B). Its spec check ended with 41 of 45 items met:
the three clock_gap_max rows (fixed in the commit after it) and
int1_settling_wider (pending). Its faults check had not ended when this
was written. `int1_settling_wider` misses 0.5 % at slow_hot, slow_cold and
sf_hot and stands in `signoff/pending` with its three attempts.

Other records, each with the runs that made it:
- `doc/datasheet.rst`: pins, operating conditions, every row with its
  margin, power by block, area and the estimates, with the plots of
  `make datasheet`.
- `doc/model.rst`: the model's equations, error terms, record lengths, and
  how each block parameter is simulated.
- `doc/dsm_digital.rst`: the logic back end, its testbenches and its flow.
- `doc/ota_gain.rst`: OTA1 and OTA2 gain at mid swing and at both ends of
  the swing (`make ota-swing` on the first OTA1, and the resized OTA1 at
  the five corners, schematic).
- `doc/crossings.rst`: block benches at the crossings of the supply,
  temperature, process skew and passive ranges (`make crossings`).
- `doc/mismatch.rst`: capacitor ratios over 30 samples and the sine bench
  over three mismatch samples (`make mismatch`).
- `doc/overload.rst`: the overload bench and its figures, and the idle
  target (`make idle`).
- `doc/switches.rst`: every switch's time constant in a 64 MHz phase at
  slow_cold.
- `doc/design_review.rst` and `doc/design_notes.rst`: the review findings
  with what covers each, and every design failure met with its cause and
  fix.

Comparator offset over the corners, referred to y in units of Vref (bench
comparator_offset, 30 fixed seeds a corner, `make offset`, schematic
quantizer of commit baf7578). CI holds tt to 0.028. The fourth attempt
(design notes) meets the budget at all four corners in the wide mode, with
every run complete. In the wider mode slow_hot still misses it and stays in
`signoff/pending`.

| Corner | Run | Samples | A sigma | A mean | B sigma | B mean |
|---|---|---|---|---|---|---|
| tt | `signoff sim ... comparator_offset --samples 30`, 2026-12-22 01:02 | 30 | 0.0194 | +0.001 | 0.0173 | +0.002 |
| slow_hot | the same command, 2026-12-21 23:51 | 30 | 0.0255 | +0.000 | 0.0245 | +0.008 |
| slow_cold | the same command, 2026-12-22 00:14 | 30 | 0.0133 | -0.000 | 0.0126 | +0.008 |
| fast_cold | the same command, 2026-12-22 00:45 | 30 | 0.0183 | +0.002 | 0.0165 | -0.001 |
| slow_hot, wider | the same command with `--at wider=1`, 2026-12-22 00:37 | 30 | 0.0324 | -0.000 | 0.0297 | +0.015 |

Bench comparator_delay (`signoff sim signoff/inis_dual.toml
comparator_delay --corner tt,slow_hot,slow_cold,fast_cold`, with `--at
wider=1` and `--at narrow=1`, schematic, 2026-12-22) gives these decision
times from the strobe on the feedforward sum. Every mode runs at its own
clock, and a 1 mV input decides correctly right after a cycle at u = -1
(y 1.5 below the threshold) at every corner. The window is the time the
StrongARM has before its reset, the late edge is the end of the late
comparator phase after the clock's falling edge, the gains are taken at
the strobe from the sum to the preamplifier output and to the StrongARM
input, and the shift is what is left of the large input at the sum. In
the wider mode that shift reaches 2.0 mV, which the design notes keep open.

| Mode | Corner | 1 mV | 0.1 mV | Window | Late edge | Preamplifier gain | Gain to the StrongARM | Shift after u = -1 | Preamplifier tail |
|---|---|---|---|---|---|---|---|---|---|
| wide | tt | 0.50 ns | 0.61 ns | 2.43 ns | 2.49 ns | 8.3 | 6.9 | 0.23 mV | 79 uA |
| wide | slow_hot | 0.86 ns | 1.08 ns | 2.88 ns | 2.95 ns | 6.5 | 5.4 | 0.60 mV | 72 uA |
| wide | slow_cold | 0.77 ns | 0.98 ns | 3.64 ns | 3.72 ns | 8.7 | 7.3 | 0.48 mV | 65 uA |
| wide | fast_cold | 0.31 ns | 0.39 ns | 2.00 ns | 2.04 ns | 9.3 | 7.6 | 0.05 mV | 91 uA |
| wider | tt | 0.50 ns | 0.63 ns | 1.55 ns | 1.60 ns | 8.0 | 6.6 | 1.00 mV | 145 uA |
| wider | slow_hot | 0.89 ns | 1.09 ns | 1.91 ns | 1.98 ns | 5.4 | 4.5 | 1.87 mV | 132 uA |
| wider | slow_cold | 0.80 ns | 0.97 ns | 2.35 ns | 2.43 ns | 8.1 | 6.8 | 1.98 mV | 119 uA |
| wider | fast_cold | 0.31 ns | 0.39 ns | 1.24 ns | 1.29 ns | 9.0 | 7.4 | 0.31 mV | 166 uA |
| narrow | tt | 0.50 ns | 0.61 ns | 4.67 ns | 4.72 ns | 8.7 | 7.2 | 0.02 mV | 37 uA |
| narrow | slow_hot | 0.85 ns | 1.06 ns | 5.37 ns | 5.43 ns | 7.1 | 6.0 | 0.09 mV | 33 uA |
| narrow | slow_cold | 0.77 ns | 0.97 ns | 6.66 ns | 6.74 ns | 9.2 | 7.8 | 0.04 mV | 32 uA |
| narrow | fast_cold | 0.31 ns | 0.39 ns | 3.83 ns | 3.86 ns | 9.8 | 8.0 | 0.00 mV | 43 uA |

Simulation cost. The dsm_core decks use trapezoidal integration with
reltol = 1e-3, abstol = 1e-10, vntol = 1e-5 and rshunt = 1e10, a maximum
step of a 64th of the clock period (0.49 ns wide, 1.22 ns narrow), and a
time-step guard in `benches/frontend_sources.spice` that holds the step
near 0.2 ns over the quantizer's self-timed late phase (design notes, CI
run of 77 minutes). The run of 35b2ee1 used a 0.2 ns step throughout. On
the cost bench at tt with integrator1 extracted (`signoff sim
signoff/inis_dual.toml cost --corner tt`, and with `--at narrow=1`,
2026-12-21 19:31, machine loaded) the new decks take 3.06 s of CPU a
cycle in the wide mode and 3.87 s in the narrow mode, against 3.80 s and
6.17 s with the 0.2 ns step. `make test` runs pytest and both
configurations side by side.

CPU seconds of ngspice analysis and block runs by bench in the CI run
above (`make cpu-table` on its run folders; fault runs included, logic and
flow untimed):

| Bench | Runs | CPU sum (s) | Longest (s) | Longest at |
|---|---:|---:|---:|---|
| agreement | 24 | 10428 | 490 | slow_cold_dc_input_0.25_narrow_1 |
| model | 18 | 3271 | 226 | slow_cold |
| settling | 9 | 2812 | 419 | integrator1 slow_cold |
| offset | 10 | 1805 | 219 | integrator1 slow_cold_narrow_0 |
| sine | 1 | 1314 | 1314 | tt |
| startup | 4 | 821 | 214 | fast_cold |
| power | 2 | 670 | 347 | tt_narrow_1 |
| ota1_loop | 13 | 180 | 34 | integrator1 slow_cold |
| clock_gap | 4 | 104 | 31 | fast_cold |
| comparator_offset | 30 | 101 | 4 | tt_sample_19 |
| ota2_loop | 4 | 10 | 3 | tt |
| all | 119 | 21516 | 1314 | |

The sum, 21,516 s on 8 cores, is about 45 minutes of the 49 that
`.ci/run` took, so the run is bound by CPU and not by its longest run. The
35b2ee1 run spent about 25,500 s on the modulator's rows alone. The
agreement runs take half of it, and their block-parameter runs (about 100 s
a point) are repeated at every point, because signoff's benches
share no results. Measured and not adopted (each would need its own round
of checks): `trtol = 14` with the guard retuned (12 to 13 % fewer
iterations), a maximum step of a 32nd of the period (about 9 % fewer) and
`gminsteps = 0` in the comparator offset deck (39 to 35 s). On a 2-core
machine the same CPU would take about three hours, beyond CI's two.

## integrator1 layout

`layout/integrator1.py` draws integrator1 on the kit's PCells and writes
`build/gds/integrator1.gds` (`make layout`, which also renders
`doc/integrator1_layout.png`). The p half sits left of the differential
axis and the n half is its mirror image, so every clock, reset, mode and
DAC line meets both halves alike. From the bottom up come two OTA1 NMOS
rows and two PMOS rows (the tail and the boosters' source bias split half a
side), the input pair in common centroid across the axis inside a guard
ring on the tail, with the top-plate, summing, reset and Cg switches beside
it, then the DAC drivers and switches, the four bootstrapped switches, a row
of the small capacitors and the capacitor array. The array holds 8 x 6 units
of 0.375 pF in a ring of dummies: Ci1 takes eight units a side and each Cs1
half two units a side, and all six groups share one centroid, p and n
included. Matched transistor rows have dummies at both ends.

Every terminal rises on metal 2 into the channel above its row, where its
net has a metal 3 track. Sensitive nets (summing nodes, top plates, Cg top
sides, bottom plates, Ci1 plates, CMFB plates) have tracks of their own
between vss shields, nets that reach more than one channel take a mirrored
metal 4 column over the rows with a vss column on each side of every
sensitive one, and no column crosses the capacitor array. Each port-driven
gate net carries an antenna diode, drawn as the drain of an off PMOS,
because the kit's dantenna and dpantenna models stopped the operating point
at slow_cold (design notes).

`signoff/integrator1.toml` checks DRC and LVS and runs the settling, OTA1
loop and offset rows on Magic's extracted netlist at the five corners of its
limits, sf_hot among them. `make extracted` takes that netlist from `signoff
extract`, writes each group of parallel fingers as one kit device with m
(`inis_dual/fingers.py`), and prints the symmetry table
(`inis_dual/symmetry.py`): each sensitive p/n pair's wiring capacitance and
its coupling to every clock and DAC line (each DAC line against its crossed
twin), held within 2 % or 1 fF, the summing nodes, top plates and Cg top
sides within 0.2 fF, and each Cs1 half's coupling onto the summing nodes
against the other half's within 0.2 fF. A pair outside fails the target.
`make antenna` runs the kit's antenna deck (`run_drc.py --antenna_only`),
which signoff's DRC leaves out, and fails on any violation; `make test`
runs it.

In the CI run above integrator1 measures 170.0 x 347.9 um (59,148 um2,
against 404 x 465 um for the first drawing), and the table of `make
extracted` holds all 299 of its rows: phi2b, which coupled 7.88 fF onto
top_side_n and 0.002 fF onto top_side_p in the first drawing, now couples
0.07 fF onto each, and each Cs1 half's coupling onto the summing nodes is
within 0.03 fF of the other's. The charge gain of each Cs1 half on the
extracted netlist (bench cs1_halves, `signoff sim signoff/integrator1.toml
cs1_halves --corner tt`, 2026-12-21 20:40) is 0.24988 for half A and
0.24989 for half B, a ratio of 0.99998 (0.99995 on the first drawing), and
the behavioural model takes that ratio as the mean of its half mismatch.
The offset bench on the first drawing gave -3.84 mV (wide) and +1.37 mV
(narrow) at tt, and on this one +0.010 and +0.002 mV.

## Logic back end

`rtl/dsm_digital.sv` samples the quantizer latches on the rising edge of
CLK into a signed code, holds the integrators in reset for 16 cycles after
reset release and after every change among the three modes, registers the
mode inside that hold, and flags the impossible code (qa, qb) = (1, 0) and
both mode pins high, which keeps the last mode. CLK may change frequency
only while `rst_n` is low or `rst` is asserted, and the flow times the block
at 64 MHz. `doc/dsm_digital.rst`
describes the ports, the sequences, the Icarus testbenches and the OpenROAD
flow with its constraints.

## Tools

The project needs ngspice 45 with the OSDI PSP models of the IHP SG13G2 kit
(in `$PDK_ROOT/ihp-sg13g2`), Python 3.11, GNU make and `signoff`, the
project's sign-off command. The logic needs Icarus Verilog (`iverilog -g2012`),
Yosys with its built-in slang front end, OpenROAD and KLayout, and the
OpenROAD flow scripts in `$FLOW_HOME` with the platform ihp-sg13g2. `signoff` runs every bench at the corners of
`signoff/inis_dual.limits.toml` and judges each row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list. signoff's DRC runs no antenna rules, so the
kit's own antenna deck (`run_drc.py --antenna_only`) stands in as `make
antenna`, and `signoff/pending` keeps a row that says so.

## Commands

```
make sim      # transistor-level modulator at tt: 512-cycle sine, then the DC tracking runs
make test     # pytest and signoff run on every configuration in signoff/, side by side,
              # with the symmetry table and the antenna check of the integrator1 layout
make logic    # Icarus stream bench and reset test of dsm_digital
make flow     # dsm_digital through the stock OpenROAD flow, slack and violations
```

`make layout` runs the layout script with `$PYTHON_EXE` (a Python with the
klayout module), and `make extracted` then extracts it, merges its fingers and prints the
symmetry table; `make symmetry` and `make antenna` are the two layout checks
of the project's own that `make test` runs. Both create the Python environment in `.venv` (pinned numpy, scipy,
matplotlib and pytest) on first use. Other targets: `make tables` rebuilds
the gm/ID and gate-delay tables, `make budget` prints the noise and OTA
budget with the ideal-loop figures, `make cost` runs the cost bench,
`make review` runs the design-review benches outside the rows,
`make datasheet` runs the model and sine benches at tt and draws the
datasheet plots, `make model` runs the model on the hand-set parameter
files,
`make logic-stream` regenerates the logic bench stream, `make cpu-table`
prints the CPU seconds of every bench run that the last `make test` left, and
`make offset`, `make ota-swing`, `make crossings` and `make mismatch` run
the longer sweeps that CI leaves out.

## Contents

| Path | What it holds |
|---|---|
| `blocks/` | one subcircuit a file: ota1, ota2, boot_switch, integrator1, integrator2, comparator, quantizer, bias_gen, clock_gen, dsm_core |
| `rtl/` | the logic back end, dsm_digital |
| `flow/` | the flow script, its configuration and constraints, and the timing script |
| `benches/` | ngspice decks, one a bench, the shared front end of the dsm_core decks, and the two Icarus testbenches of dsm_digital |
| `inis_dual/` | budget, ideal loop, behavioural model, the finger merge of the extracted netlist, the symmetry table and antenna check of the layout, the CPU table, and the measurements that the benches' post scripts run |
| `tables/` | gm/ID and gate-delay tables with the decks and scripts that generate them |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `layout/` | the integrator1 layout script |
| `tests/` | pytest cases, the planted faults under `tests/faults/`, and under `tests/cases/` the logic bench stream with its generator, the model's hand-set parameter files and the netlists of the finger-merge tests |
| `doc/` | datasheet, design review table, design notes, model and logic documents, and the generated plots and layout picture |
