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

Every figure in the two tables below comes from one fresh-clone CI run
(`.ci/run` with an empty HOME and CI=true, commit b88385c, 17:02 to 17:59
UTC on 2026-12-22, 57 minutes, exit 0), which ran `signoff run` on both
configurations. `signoff run signoff/inis_dual.toml` ended SIGNOFF OPEN
(spec 44 of 45 rows met in 2987 s, the planted faults 3 of 3 caught in
383 s) and `signoff run signoff/integrator1.toml` SIGNOFF OPEN (DRC, LVS,
capacitance extraction, spec 9 of 10 rows, the planted layout fault caught
by LVS); the one row open in each is int1_settling_wider, which stands in
`signoff/pending` with its three attempts. Only SIGNOFF PASS is signed
off. The transistor rows of `signoff/inis_dual.toml` run on integrator1's
extracted layout (capacitance only, its parallel fingers merged into
devices with m by `make extracted`) with the other blocks as schematics
and estimated wire loads between blocks. The rows of
`signoff/integrator1.toml` (the sf_hot column, every int1_offset figure
and the OTA1 rows below) run on Magic's extraction finger by finger. The
SNDR rows come from the behavioural model, whose parameters the model
bench simulates from the same cells at the same corner or mismatch sample
(`doc/model.rst`). `doc/datasheet.rst` gives every row with its margin.

The three modes side by side (worst corner in brackets):

| Figure | Narrow, 100 kHz at 12.8 MHz, OSR 64 | Wide, 1 MHz at 32 MHz, OSR 16 | Wider, 2 MHz at 64 MHz, OSR 16 | Source |
|---|---|---|---|---|
| SNDR row of the specification | at -3 dBFS, >= 72 dB | peak, >= 48 dB | peak, >= 48 dB | |
| SNDR, least of four corners | 77.08 dB (slow_hot) | 52.56 dB (slow_hot) | 52.46 dB (slow_cold) | model |
| SNDR, least of 10 mismatch samples at tt | 75.55 dB | 52.21 dB | 51.83 dB | model |
| Transistor-level sine, 512 decisions at -6 dBFS, tt (row >= 40 dB) | no row | 50.64 dB | 48.48 dB | extracted |
| DC tracking and model agreement, worst of 12 points (row <= 2 %) | 0 % | 0 % | 0.78 % (tt, slow_hot, slow_cold), one decision in 128 | extracted |
| Supply power at tt | 0.96 mW (row 1.2) | 2.25 mW (row 2.5) | 4.36 mW (row 4.5) | extracted |
| First-integrator settling at 0.4 Ts (row <= 0.5 %) | no row | 0.023 % (sf_hot) | 0.913 % (slow_hot), pending | extracted |
| OTA1 DC gain, least of five corners (row >= 55 dB) | no row | 61.2 dB (sf_hot) | 55.4 dB (sf_hot) | extracted |
| OTA1 phase margin, least of five corners (row >= 60 deg) | no row | 79.1 deg (fast_cold) | 80.5 deg (fast_cold) | extracted |
| First-integrator offset, no mismatch (row within 0.5 mV) | +0.015 mV (slow_cold) | -0.010 mV (fast_cold) | no row | extracted |
| Overload recovery, worst of four corners (project, <= 16 cycles) | no row | 15 cycles (fast_cold) | 16 cycles (slow_cold, fast_cold) | extracted |
| Reference current in reset, clock stopped low and high (project, <= 10 uA) | 0.006 uA or less | 0.006 uA or less | 0.006 uA or less | extracted |
| Clock non-overlap gap (project, 0.3 to 1.0 ns) | 0.32 to 0.83 ns | 0.33 to 0.84 ns | 0.33 to 0.84 ns | extracted |
| Rows met at every corner | all | all | all but int1_settling_wider | |

Every row at every corner, in the same run:

| Row | Limit | Mode | tt | slow_hot | slow_cold | fast_cold | sf_hot | Source |
|---|---|---|---|---|---|---|---|---|
| narrow_sndr, 100 kHz, -3 dBFS | >= 72 dB | narrow | 77.28 dB | 77.08 dB | 77.44 dB | 77.74 dB |  | model, bench model |
| wide_peak_sndr, 1 MHz, peak over -12 to -1 dBFS | >= 48 dB | wide | 52.79 dB | 52.56 dB | 52.86 dB | 52.95 dB |  | model, bench model |
| wider_peak_sndr, 2 MHz, the same levels | >= 48 dB | wider | 52.63 dB | 52.71 dB | 52.46 dB | 52.84 dB |  | model, bench model |
| narrow_sndr_mismatch, 10 samples | >= 72 dB | narrow | 75.55 to 77.54 dB |  |  |  |  | model, bench model |
| wide_peak_sndr_mismatch, 10 samples | >= 48 dB | wide | 52.21 to 53.24 dB |  |  |  |  | model, bench model |
| wider_peak_sndr_mismatch, 10 samples | >= 48 dB | wider | 51.83 to 53.19 dB |  |  |  |  | model, bench model |
| transistor_dc_tracking, three DC points | <= 2 % | narrow | 0.00 % | 0.00 % | 0.00 % | 0.00 % |  | extracted, bench agreement |
| transistor_dc_tracking, three DC points | <= 2 % | wide | 0.00 % | 0.00 % | 0.00 % | 0.00 % |  | extracted, bench agreement |
| transistor_dc_tracking_wider, three DC points | <= 2 % | wider | 0.00 % | 0.00 to 0.78 % | 0.00 to 0.78 % | 0.00 % |  | extracted, bench agreement |
| model_agreement, three DC points | <= 2 % | narrow | 0.00 % | 0.00 % | 0.00 % | 0.00 % |  | model against extracted, bench agreement |
| model_agreement, three DC points | <= 2 % | wide | 0.00 % | 0.00 % | 0.00 % | 0.00 % |  | model against extracted, bench agreement |
| model_agreement_wider, three DC points | <= 2 % | wider | 0.00 to 0.78 % | 0.00 to 0.78 % | 0.00 to 0.78 % | 0.00 % |  | model against extracted, bench agreement |
| transistor_sndr, 512 cycles at -6 dBFS | >= 40 dB | wide | 50.64 dB |  |  |  |  | extracted, bench sine |
| transistor_sndr_wider, the same | >= 40 dB | wider | 48.48 dB |  |  |  |  | extracted, bench sine |
| int1_settling, full-scale step, 0.4 Ts (merged / Magic's netlist) | <= 0.5 % | wide | 0.0059 / 0.0059 % | 0.0113 / 0.0120 % | 0.0019 / 0.0019 % | 0.0000 / 0.0001 % | 0.0229 % | extracted, bench settling |
| int1_settling_wider, the same (merged / Magic's netlist) | <= 0.5 % | wider | 0.081 / 0.081 % | 0.913 / 0.910 % | 0.487 / 0.487 % | 0.013 / 0.014 % | 0.756 % | extracted, bench settling; pending |
| int1_offset, no mismatch (wide / narrow) | -0.5 to 0.5 mV | wide, narrow | -0.005 / +0.013 mV | -0.002 / +0.011 mV | -0.002 / +0.015 mV | -0.010 / +0.012 mV | -0.003 / +0.010 mV | extracted, bench offset |
| ota1_dc_gain, mid swing | >= 55 dB | wide | 66.2 dB | 62.3 dB | 65.9 dB | 67.9 dB | 61.2 dB | extracted, bench ota1_loop |
| ota1_dc_gain_wider | >= 55 dB | wider | 61.8 dB | 56.9 dB | 61.2 dB | 63.7 dB | 55.4 dB | extracted, bench ota1_loop |
| ota1_phase_margin / ota1_cm_phase_margin | >= 60 / >= 45 deg | wide | 81.4 / 115.7 | 83.9 / 115.4 | 86.9 / 112.5 | 79.1 / 117.2 | 82.7 / 115.4 | extracted, bench ota1_loop |
| ota1_phase_margin_wider / ota1_cm_phase_margin_wider | >= 60 / >= 45 deg | wider | 83.2 / 118.7 | 86.5 / 119.7 | 88.6 / 114.9 | 80.5 / 119.4 | 85.2 / 118.9 | extracted, bench ota1_loop |
| ota2_phase_margin / ota2_cm_phase_margin | >= 60 / >= 45 deg | wide | 88.7 / 104.1 | 89.9 / 109.8 | 98.1 / 100.8 | 86.6 / 103.2 |  | extracted integrator1, OTA2 schematic, bench ota2_loop |
| ota2_phase_margin_wider / ota2_cm_phase_margin_wider | >= 60 / >= 45 deg | wider | 90.4 / 106.3 | 91.1 / 137.4 | 101.1 / 108.7 | 87.6 / 104.1 |  | the same |
| startup, CM error 64 cycles after a 1 us ramp | <= 50 mV | wide | 7.3 mV | 24.1 mV | 18.5 mV | 8.9 mV |  | extracted, bench startup |
| narrow_power | <= 1.2 mW | narrow | 0.96 mW |  |  |  |  | extracted, bench power |
| wide_power | <= 2.5 mW | wide | 2.25 mW |  |  |  |  | extracted, bench power |
| wider_power | <= 4.5 mW | wider | 4.36 mW |  |  |  |  | extracted, bench power |
| reset_current / reset_current_wider, clock stopped low and high (project) | <= 10 uA | all three | 0.0035 uA | 0.00599 uA | 0.00328 uA | 0.00493 uA |  | extracted, bench reset_current (largest) |
| overload_recovery / overload_mean_code (project) | <= 16 cycles / within 1/16 | wide | 10 / 0 | 13 / 0 | 9 / -0.0625 | 15 / 0 |  | extracted, bench overload |
| overload_recovery / overload_mean_code (project) | <= 16 cycles / within 1/16 | wider | 14 / +0.0625 | 8 / 0 | 16 / 0 | 16 / 0 |  | extracted, bench overload |
| clock_gap_min to clock_gap_max (project) | 0.3 to 1.0 ns | narrow | 0.48 to 0.54 ns | 0.74 to 0.83 ns | 0.69 to 0.79 ns | 0.32 to 0.36 ns |  | extracted, bench clock_gap |
| clock_gap_min to clock_gap_max (project) | 0.3 to 1.0 ns | wide | 0.48 to 0.54 ns | 0.75 to 0.84 ns | 0.69 to 0.79 ns | 0.33 to 0.36 ns |  | extracted, bench clock_gap |
| clock_gap_min to clock_gap_max (project) | 0.3 to 1.0 ns | wider | 0.48 to 0.54 ns | 0.75 to 0.84 ns | 0.69 to 0.79 ns | 0.33 to 0.37 ns |  | extracted, bench clock_gap |
| comparator_a / b_offset_sigma, 30 samples (project) | <= 0.028 of Vref | wide | 0.0193 / 0.0173 |  |  |  |  | schematic, bench comparator_offset |
| logic_bench, 2132-cycle stream from the model / logic_reset | 0 failures / 0 unknown outputs | all three | 0 / 0 | | | | | RTL in Icarus, bench logic |
| flow_violations / flow_setup_slack / flow_hold_slack, 64 MHz, slow and fast Liberty, 5 % derate | 0 / >= 0 ns / >= 0 ns | all three | 0 / 4.514 ns / 0.125 ns | | | | | routed logic, bench flow |
| integrator1_area (reported) | | | 60,633 um2 (174.6 x 347.2 um) | | | | | drawn layout |

The stretch rows (wide and wider 51 dB, narrow 76 dB) are met at every
corner, least 52.56, 52.46 and 77.08 dB. The comparator offset row runs
over 30 mismatch samples at tt only, as samples rows do. The logic and flow
rows have no analog corner and stand in the tt column. Where a row runs on
both netlists, the merged and Magic's OTA1 figures agree within 0.004 dB
and 0.002 deg (the ota1_loop runs of `signoff/inis_dual.toml` at four
corners). Supply power is taken from
VDD alone; the 50 ohm reference sources deliver a further 4.6, 11.5 and
22.9 uW (narrow, wide, wider; reference_uw of the power bench), and power
by block in the three modes is in the datasheet.

The transistor-level sine reads 50.64 dB in the wide mode, against 57.53 dB
in the CI run of afc2921 and 55.10 dB in that of cc75897. A 512-decision
record at -6 dBFS scatters: the ideal loop (`inis_dual/loop.py`) with the
same tone gives 47.8 to 50.1 dB as the sample instants move by a quarter
of a cycle at a time. The SNDR rows come from the model's long
records, whose wide figure at tt moved from 52.83 to 52.79 dB between the
runs of afc2921 and b88385c.

The planted faults of that run were caught: the OTA1 cascode bias by
ota1_dc_gain at 53.6 dB (slow_hot, three of four corners outside), the
units of Cs1 half B drawn 2 um small in schematic and layout by
narrow_sndr at 30.5 dB, the reset hold one cycle short by logic_bench with
22 failures, and one Cs1 unit's bottom plate on the other half by
integrator1's LVS. pytest passed 285 cases, the symmetry table held all
299 of its rows and the kit's antenna deck found no violation. signoff's
lock comparison passed in both configurations (the clone had the shared
lock beside it).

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
`signoff/pending`. The CI run above gives 0.0193 (A) and 0.0173 (B) at tt.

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
step of a 64th of the clock period (0.24 ns wider, 0.49 ns wide, 1.22 ns
narrow), and a time-step guard in `benches/frontend_sources.spice` that
holds the step near 0.2 ns over the quantizer's self-timed late phase
(design notes). The settling bench runs at a 0.2 ns step with a guard that
holds it near 50 ps over its two step cycles, after 24 reset cycles (wide)
or 40 (wider). `make test` runs pytest and
both configurations side by side.

CPU seconds of ngspice analysis and block runs by bench in the CI run
above (`make cpu-table` on its run folders; fault runs included, logic and
flow untimed; the machine has 8 cores of an AMD EPYC, of which `lscpu`
names no more, and each ngspice run takes one thread):

| Bench | Runs | CPU sum (s) | Longest (s) | Longest at |
|---|---:|---:|---:|---|
| agreement | 36 | 8970 | 312 | inis_dual:slow_hot_dc_input_-0.25_narrow_1 |
| settling | 18 | 4518 | 413 | integrator1:slow_cold |
| model | 18 | 3528 | 286 | inis_dual:slow_cold |
| offset | 10 | 1910 | 230 | integrator1:tt_narrow_1 |
| sine | 2 | 1814 | 991 | inis_dual:tt |
| overload | 8 | 1291 | 189 | inis_dual:fast_cold_narrow_0_wider_0 |
| power | 3 | 832 | 383 | inis_dual:tt_narrow_1 |
| startup | 4 | 647 | 163 | inis_dual:slow_hot |
| clock_gap | 12 | 226 | 26 | inis_dual:fast_cold_narrow_1 |
| ota1_loop | 22 | 220 | 23 | integrator1:fast_cold |
| reset_current | 24 | 110 | 8 | inis_dual:fast_cold_clock_rest_0_narrow_1 |
| comparator_offset | 30 | 63 | 3 | inis_dual:tt_sample_5 |
| ota2_loop | 8 | 16 | 3 | inis_dual:slow_cold_wider_1 |
| all | 195 | 24146 | 991 | |

The sum, 24,146 s, is 50 minutes of 8 cores: `.ci/run` took 57 minutes,
of which the modulator's spec check took 50 (2987 s) and its faults 6.4
(383 s), so the run is bound by CPU, not by its longest run (the wide
sine, 991 s). It misses the 45-minute aim by 12 minutes. The same decks
took 7 to 28 % more CPU than in the CI run of bd97df9 an hour before
(20,995 s in all, 51 minutes; agreement 8,180 s, wide sine 872 s), with
no other simulation on the machine in either; the 40 reset cycles that the wider
settling runs now take add about 300 s. Runs in the wider mode take 6,037
s of the sum, and the project's overload, reset-current and clock-gap rows
in all three modes 3,257 s (the wider runs of those rows are in both
figures). The agreement points share each corner's block-parameter set
with the model bench (design notes, Block runs repeated at every agreement
point), so 36 of them take 8,970 s against 10,428 s for 24 in the CI run
of afc2921, which took 49 minutes in all. The agreement points are still
37 % of the CPU, nearly all of it their 128-cycle transistor runs. Measured and not adopted (each would need
its own round of checks): KLU as the sparse solver (8 to 20 % faster
under load, not measured on an idle machine), `trtol = 14` with the guard
retuned (12 to 13 % fewer iterations), a maximum step of a 32nd of the
period (about 9 % fewer) and `gminsteps = 0` in the comparator offset
deck (39 to 35 s). On a 2-core machine the same CPU would take over three
hours (about 3.4), beyond CI's two.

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

In the CI run above integrator1 measures 174.6 x 347.2 um (60,633 um2,
against 404 x 465 um for the first drawing and 170.0 x 347.9 um before its
switches were resized for 64 MHz phases), and the table of `make
extracted` holds all 299 of its rows: phi2b, which coupled 7.88 fF onto
top_side_n and 0.002 fF onto top_side_p in the first drawing, now couples
less than 0.05 fF onto each (the table prints no smaller coupling), and
each Cs1 half's coupling onto the summing nodes is within 0.013 fF of the
other's. The charge gain of each Cs1 half on the extracted netlist (bench
cs1_halves, `signoff sim signoff/integrator1.toml cs1_halves --corner tt`,
2026-12-22 16:45, this drawing) is 0.24993 for half A and 0.24994 for
half B, a ratio of 0.99997 (0.99998 before the switch resize and 0.99995
on the first drawing); the behavioural model keeps 0.99998 as the mean of
its half mismatch, 0.001 % from this figure, and was not updated. The
offset bench on the first drawing gave -3.84 mV (wide) and +1.37 mV
(narrow) at tt, and on this one -0.005 and +0.013 mV.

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
