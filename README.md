# inis-dual

inis-dual is a dual-mode baseband delta-sigma modulator for a multi-standard
radio receiver on IHP SG13G2. It is a second-order, single-loop, fully
differential switched-capacitor modulator with a three-level quantizer, built
as a low-distortion feedforward (CIFF) loop with unity signal transfer. The
feedforward sum is formed passively on capacitors at the quantizer input, so
there is no summing amplifier. One circuit serves both modes: the mode pin
scales the bias currents and switches a small resonator capacitor, and the
clock changes with the mode.

| Mode | Band | Clock | OSR | Target |
|---|---|---|---|---|
| Narrow | 100 kHz | 12.8 MHz | 64 | SNDR at -3 dBFS at least 72 dB |
| Wide | 1 MHz | 32 MHz | 16 | peak SNDR at least 48 dB |

Full scale is +/-0.5 V differential (Vref = VREFP - VREFN = 0.5 V). The
supply range is 1.08 to 1.32 V and the temperature range -40 to 125 C.

## Block diagram

```
 VINP/VINN --4 boot switches--> Cs1 half A, half B --> OTA1 (Ci1) --x1--> Cs2 --> OTA2 (Ci2) --x2--+
               |                  ^ da, db (RZ)           ^ Cg (wide only) <-------------------------+
               +--TG--> Cu ------------------- C1 (x1) ----------------------- C2 (x2) --+--> two passive sums (+Cth, -Cth)
                                                                                         v
 CLK --> clock_gen --> phi1, phi1e, phi2, phi2e, strobe    preamp, comparator A (+0.5)  preamp, comparator B (-0.5)
 IREF, NARROW --> bias_gen --> vbp, vbpc, vbn, vbnc               | da_p/da_n            | db_p/db_n
                                                                  +--> SR latch --> QA   +--> SR latch --> QB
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

The modulator rows come from `signoff run signoff/inis_dual.toml` in a
fresh-clone CI run of 2026-12-21 (started 01:49), at transistor level, with
integrator1 as its schematic and the wiring of its extracted layout on its
ports. The extracted rows of integrator1 come from `signoff sim
signoff/integrator1.toml settling ota1_loop` at the four corners on the
same netlists (02:38 on 2026-12-21). The CI run judged the same rows in
`signoff run signoff/integrator1.toml` and passed them. The SNDR rows of
the specification come from the behavioural model (`doc/model.rst`). The
model is built, but the model bench that feeds it from block runs at each
corner is not, so those rows have no figure yet.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| transistor_sndr, wide, 512 cycles at -6 dBFS | >= 40 dB | 49.7 dB | | | | schematic, bench sine |
| transistor_dc_tracking, 128 decisions, six points a corner | <= 2 % | 0.00 % (six) | 0.00 % (six) | 0.00 % (six) | 0 to 0.78 % (four), both dc 0.25 runs stop in ngspice (pending) | schematic, bench agreement |
| int1_settling, 32 MHz, full-scale step | <= 0.5 % | 0.0047 % | 0.118 % | 0.087 % | 0.0008 % | schematic, bench settling |
| int1_settling | <= 0.5 % | 0.0031 % | 0.268 % | 0.293 % | 0.0016 % | extracted, signoff/integrator1.toml |
| ota1_dc_gain, mid swing | >= 55 dB | 62.1 dB | 56.8 dB | 61.2 dB | 63.8 dB | schematic, bench ota1_loop |
| ota1_dc_gain, mid swing | >= 55 dB | 62.1 dB | 56.8 dB | 61.2 dB | 63.8 dB | extracted, signoff/integrator1.toml |
| ota1_phase_margin | >= 60 deg | 83.1 | 88.6 | 84.9 | 76.9 | schematic |
| ota1_phase_margin | >= 60 deg | 87.6 | 92.1 | 90.6 | 83.1 | extracted |
| ota1_cm_phase_margin | >= 45 deg | 139.0 | 144.6 | 133.9 | 140.0 | schematic |
| ota1_cm_phase_margin | >= 45 deg | 137.6 | 142.7 | 132.3 | 138.0 | extracted |
| ota2_phase_margin | >= 60 deg | 90.1 | 90.4 | 92.1 | 87.2 | schematic, bench ota2_loop |
| ota2_cm_phase_margin | >= 45 deg | 103.6 | 109.4 | 101.1 | 102.5 | schematic |
| startup, CM error 64 cycles after a 1 us ramp | <= 50 mV | 6.6 mV | 20.4 mV | 10.7 mV | 11.8 mV | schematic, bench startup |
| clock_gap_min, clock_gap_max (project rows) | 0.3 to 1.0 ns | 0.50 to 0.60 | 0.79 to 0.96 | 0.75 to 0.92 | 0.33 to 0.40 | schematic, bench clock_gap |
| comparator_a/b_offset_sigma, 30 samples (project rows) | <= 0.028 of Vref | 0.021 / 0.027 | see below | | | schematic, bench comparator_offset |
| wide_power | <= 2.5 mW | 2.04 mW | | | | schematic, bench power |
| narrow_power | <= 1.2 mW | 0.86 mW | | | | schematic, bench power |
| integrator1_area (reported) | | 187,950 um2 (404 x 465 um) | | | | extracted layout |
| wide_peak_sndr, narrow_sndr, their mismatch and stretch rows, model_agreement | | no figure | | | | model built, its block-parameter bench not |
| logic_bench, 2132-cycle stream | 0 failures | 0 | | | | RTL in Icarus, bench logic |
| logic_reset | 0 unknown outputs | 0 | | | | RTL in Icarus, bench logic |
| flow_violations | 0 | 0 | | | | routed logic, bench flow |
| flow_setup_slack, slow and fast Liberty, 5 % derate | >= 0 ns | 12.313 ns | | | | routed logic with its OpenRCX extraction, bench flow |
| flow_hold_slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.118 ns | | | | routed logic with its OpenRCX extraction, bench flow |

The logic and flow rows have no analog corner and stand in the tt column.
They come from `signoff sim signoff/inis_dual.toml logic` and `... flow`
(2026-12-21), and the flow times its own slow and fast Liberty corners
(`doc/dsm_digital.rst`).

Supply power is taken from VDD alone. The 50 ohm reference sources deliver
a further 10.5 uW (wide) and 4.2 uW (narrow), which the power bench prints
as reference_uw. Rows still open are listed in `signoff/pending`, which CI
prints, and `make test` leaves every row at every corner in
`build/signoff/*/report.json`.

Other records, each with the runs that made it:
- `doc/ota_gain.rst`: OTA1 and OTA2 gain at mid swing and at both ends of
  the swing, in both modes, at the four corners and at ff, 1.08 V, 125 C
  (`make ota-swing`, schematic). OTA1 keeps about 51 dB at the swing ends
  at slow_hot and at that crossing.
- `doc/crossings.rst`: every block bench at the crossings of the supply,
  temperature and passive ranges (`make crossings`).
- `doc/mismatch.rst`: capacitor ratios over 30 samples and the sine bench
  over three mismatch samples (`make mismatch`).
- `doc/model.rst`: the behavioural model's equations, its error terms and
  its figures on the hand-set parameter files in `tests/cases`.

Comparator offset over the corners, referred to y in units of Vref (bench
comparator_offset, 30 fixed seeds a corner, `make offset`, schematic,
2026-12-20, before the clock drivers and feedforward capacitors were
resized). CI holds tt to 0.028, where the run above gave 0.021 (A) and 0.027 (B) with the final circuit. slow_hot and fast_cold miss that budget
after three recorded attempts (design notes), and they are listed in
`signoff/pending`.

| Corner | A sigma | A mean | B sigma | B mean | Sum gain (mV per unit of y) |
|---|---|---|---|---|---|
| tt | 0.027 | -0.003 | 0.025 | -0.006 | 49.0 |
| slow_hot | 0.053 | -0.010 | 0.049 | -0.010 | 50.2 |
| slow_cold | 0.027 | -0.002 | 0.026 | -0.004 | 49.4 |
| fast_cold | 0.035 | -0.000 | 0.033 | -0.010 | 47.7 |

Bench comparator_delay (`make review`, schematic, 2026-12-20) gives these
decision times from the strobe on the feedforward sum, and a 1 mV input
decides correctly right after a cycle at u = -1 (y 1.5 below the
threshold) at every corner. The shift is what is left of the large input
at the sum. The narrow-mode currents come from the same bench with
narrow = 1.

| Corner | 1 mV | 0.1 mV | Decision window | Shift after u = -1 | Preamplifier tail, wide | Preamplifier tail, narrow |
|---|---|---|---|---|---|---|
| tt | 0.52 ns | 0.62 ns | 2.7 ns | 0.06 mV | 51.6 uA | 23.3 uA |
| slow_hot | 0.91 ns | 1.13 ns | 3.3 ns | 0.18 mV | 47.0 uA | 21.2 uA |
| slow_cold | 0.82 ns | 1.02 ns | 4.1 ns | 0.20 mV | 42.5 uA | 20.3 uA |
| fast_cold | 0.33 ns | 0.40 ns | 2.2 ns | 0.01 mV | 59.4 uA | 27.5 uA |

Simulation cost: the longest run of CI is the sine bench at tt, 2423 s
of CPU for 533 cycles of 347 MOS. The 24 agreement runs took up to about 900 s
each. In that CI run `signoff run signoff/inis_dual.toml` ended SIGNOFF OPEN after 3325 s of spec checks, on 8 cores shared with the crossing and mismatch runs, and its faults check caught the planted OTA1 fault. `signoff run signoff/integrator1.toml` then ended SIGNOFF PASS (DRC, LVS, its five rows on the extracted netlist, and the planted layout fault caught), and `.ci/run` exited 0. The runs use trapezoidal
integration with reltol = 1e-3, abstol = 1e-10, vntol = 1e-5 and rshunt =
1e12, set in `signoff/inis_dual.toml`. ngspice can stop a run with
"timestep too small" at a phase edge, and which run it stops moves with any
change to the netlist or the options (design notes).

## Block parameters of the model

The behavioural model takes its circuit figures from short simulations of
the cells at the corner and mismatch sample of its own run
(`inis_dual/block_params.py`). The bench model runs them for both modes,
writes `params_wide.json` and `params_narrow.json` into its run folder and
runs the model on them. The bench agreement runs them for the mode of its
point, after its transistor-level run. Each simulation has its own folder
under the run, and nothing is cached or shared between runs.

| Parameters | How they are found |
|---|---|
| cs1_a, cs1_b, ci1, cg, cs2, ci2, cu_*, c1_*, c2_*, cth_* | charge for a 1 V step on a copy of every cap_cmim of the cells, sized as in the netlist and under the run's header, so a mismatch sample carries the kit's draw; the mean of the p and n sides |
| ota1_gain, ota2_gain, ota*_gain_swing_end, ota*_unity_hz | `benches/params_ota1.sp` and `params_ota2.sp`, each integrator held in phi2 as in ota1_loop and ota2_loop; the gain at mid swing and the lower of the two swing ends, the crossover of the return ratio |
| cp1, cp2 | the feedback factor of the same loop data at 1 MHz, less Cs1 and Cg (wide mode only) or Cs2 |
| ota1_slew_v_per_s, ota2_slew_v_per_s | a charge step on the summing nodes of the same deck (0.2 V a side at the output), the steepest differential rate from 10 to 90 % of the step |
| ota1_noise_v2, ota2_noise_v2 | an estimate: .noise of the same deck from 1 kHz to 10 GHz on the top plates of the sampling capacitor, the spectra of the OTA's own devices only (the model counts the switches' kT/C), times ((Cs1 + Cg)/Cs1)^2 in the wide mode |
| csum_a, csum_b | the attenuation of u onto each feedforward sum at 1 MHz, quantizer held in phi1 (`benches/params_sums.sp`) |
| offset_a, offset_b | `benches/comparator_offset.sp` with 7 halvings (4e-3 of Vref) under the run's seed |
| dead_time_s | `benches/params_timing.sp`, the running modulator with its integrators in reset at dc_input 0.25; half a period less the shortest time from the later DAC half's connection to the fall of phi2 |
| cs1_half_ratio_mean | 0.99981, the extracted figure of bench cs1_halves above, written in the code |

The kit draws mismatch in the order of the instances of each deck, so the
capacitors and comparators of a mismatch sample are draws of its seed and
not the devices of a transistor-level deck with that seed. cp1 comes from
the integrator1 schematic, and the extracted layout adds about 125 fF of
wiring on each summing node (design notes, Wiring on the OTA1 nodes). The
timing run decides with 0.25 of Vref to spare, so its dead time leaves out
a slow decision near a threshold.

Figures at tt from `signoff sim signoff/inis_dual.toml model --corner tt`
(schematic, 2026-12-21, 04:23). The simulations of both modes took 244 s
of CPU on a machine with a load near 7: 89 s for the two offset runs, 50 s
for the two timing runs, 100 s for the four OTA decks and 4 s for the
rest. The model was not in this tree yet, so the command stopped there
with an error.

| Parameter | Wide | Narrow |
|---|---|---|
| dead_time_s | 0.762 ns | 0.752 ns |
| cs1_a, cs1_b | 749.7 fF | 749.7 fF |
| ci1, cg | 2999 fF, 64.0 fF | 2999 fF, 64.0 fF |
| cs2, ci2 | 300.1 fF, 500.5 fF | 300.1 fF, 500.5 fF |
| cp1, cp2 | 328 fF, 47.8 fF | 301 fF, 45.7 fF |
| cu, c1, c2, cth (A and B) | 50.0, 200.0, 166.7, 25.0 fF | same |
| csum_a, csum_b | 70.3 fF | 65.6 fF |
| ota1_gain, ota1_gain_swing_end | 1272 (62.1 dB), 1088 (60.7 dB) | 2012 (66.1 dB), 1890 (65.5 dB) |
| ota2_gain, ota2_gain_swing_end | 572 (55.2 dB), 327 (50.3 dB) | 922 (59.3 dB), 705 (57.0 dB) |
| ota1_unity_hz, ota2_unity_hz | 252 MHz, 151 MHz | 139 MHz, 87.0 MHz |
| ota1_slew_v_per_s, ota2_slew_v_per_s | 284 V/us, 313 V/us | 134 V/us, 120 V/us |
| ota1_noise_v2, ota2_noise_v2 | 1.62e-8 V^2, 1.07e-7 V^2 | 1.51e-8 V^2, 9.40e-8 V^2 |
| offset_a, offset_b | -0.0020, +0.0020 | -0.0020, +0.0020 |

The agreement bench runs `benches/agreement.sp` on the same netlist and
options as the former deck bench. At tt, dc_input = 0.25 and narrow = 0
both gave the same 128 decisions and transistor_error_pct = 0 (the deck
bench in 342 s and the command in 354 s of ngspice analysis, 2026-12-21).

## integrator1 layout

`layout/integrator1.py` draws integrator1 on the kit's PCells and writes
`build/gds/integrator1.gds` (`make layout`, which also renders
`doc/integrator1_layout.png`). OTA1 takes three device rows: the NMOS row with
the fold and CMFB sinks interdigitated, the PMOS row with the tail and the
interdigitated sources and cascodes, and the input pair in its own well on
the tail, in common centroid (ABBA BAAB). The switches, the DAC switches with
their drivers, and the four bootstrapped switches follow in three more rows.
Each bootstrapped switch sits under its own capacitor, because wiring on its
gate shares the boot charge. Ci1 and both Cs1 halves form one
common-centroid array in a ring of dummies, and the small capacitors (boot,
Cg pair, CMFB) form a row of their own.

Every terminal rises on metal 2 into the channel above its row, where each
net has one metal 3 track, and nets that reach more than one channel run on
metal 4 columns at the right edge. `signoff/integrator1.toml` checks DRC
and LVS and runs the settling and OTA1 loop rows on the extracted netlist
at every corner (table above). The modulator configuration simulates the
schematic, because with the extraction there the sine run did not finish
within its time limit (design notes), and `signoff/pending` lists that.

The charge gain of each Cs1 half on the extracted netlist (bench
cs1_halves, `make review`, tt, 2026-12-20, before the OTA1 boosters were
widened) is 0.24971 for half A and 0.24975 for half B, a ratio of 0.99981.
The behavioural model will take that ratio as the mean of its half
mismatch.

## Logic back end

`rtl/dsm_digital.sv` samples the quantizer latches on the rising edge of
CLK into a signed code, holds the integrators in reset for 16 cycles after
reset release and after every mode change, registers the mode inside that
hold, and flags the impossible code (qa, qb) = (1, 0). CLK may change
frequency only while `rst_n` is low or `rst` is asserted. `doc/dsm_digital.rst`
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
failure is on the pending list.

## Commands

```
make sim      # transistor-level modulator at tt: 512-cycle sine, then the DC tracking runs
make test     # pytest, then signoff run on every configuration in signoff/
make logic    # Icarus stream bench and reset test of dsm_digital
make flow     # dsm_digital through the stock OpenROAD flow, slack and violations
```

`make layout` runs the layout script with `$PYTHON_EXE` (a Python with the
klayout module). Both create the Python environment in `.venv` (pinned numpy, scipy,
matplotlib and pytest) on first use. Other targets: `make tables` rebuilds
the gm/ID and gate-delay tables, `make budget` prints the noise and OTA
budget with the ideal-loop figures, `make cost` runs the cost bench,
`make review` runs the design-review benches outside the rows,
`make logic-stream` regenerates the logic bench stream, and
`make offset`, `make ota-swing`, `make crossings` and `make mismatch` run
the longer sweeps that CI leaves out.

## Contents

| Path | What it holds |
|---|---|
| `blocks/` | one subcircuit a file: ota1, ota2, boot_switch, integrator1, integrator2, comparator, quantizer, bias_gen, clock_gen, dsm_core |
| `rtl/` | the logic back end, dsm_digital |
| `flow/` | the flow script, its configuration and constraints, and the timing script |
| `benches/` | ngspice decks, one a bench, the shared front end of the dsm_core decks, and the two Icarus testbenches of dsm_digital |
| `inis_dual/` | budget, ideal loop, behavioural model and the measurements that the benches' post scripts run |
| `tables/` | gm/ID and gate-delay tables with the decks and scripts that generate them |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `layout/` | the integrator1 layout script |
| `tests/` | pytest cases, the planted faults under `tests/faults/`, and under `tests/cases/` the logic bench stream with its generator and the model's hand-set parameter files |
| `doc/` | design review table, design notes and the generated layout picture |
