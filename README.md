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
                                                                  |                      |
 CLK, RST_N, NARROW_PIN ---------------------------------> dsm_digital <---------------------+
                                           rst, narrow (to the core), code[1:0], valid, error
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
HOME, commit 35b2ee1, started at 10:22 on 2026-12-21), which ran `signoff
run` on both configurations. The transistor rows run on integrator1's
extracted layout (capacitance only, its parallel fingers merged into
devices with m by `make extracted`) with the other blocks as schematics
and estimated wire loads between blocks; the rows of
`signoff/integrator1.toml` run on Magic's extraction finger by finger. The
SNDR rows come from the behavioural model, whose parameters the model
bench simulates from the same cells at the same corner or mismatch sample
(`doc/model.rst`). The logic and flow rows have no analog corner and stand
in the tt column. `doc/datasheet.rst` gives the same rows with their
margins.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| wide_peak_sndr, 1 MHz, peak over -12 to -1 dBFS | >= 48 dB | 52.78 dB | 52.97 dB | 52.79 dB | 52.90 dB | model, bench model |
| narrow_sndr, 100 kHz, -3 dBFS | >= 72 dB | 77.06 dB | 76.86 dB | 77.56 dB | 77.36 dB | model, bench model |
| wide_peak_sndr_stretch, narrow_sndr_stretch (printed) | >= 51, >= 76 dB | met | met | met | met | model |
| wide_peak_sndr_mismatch, 10 samples | >= 48 dB | 52.14 to 53.54 dB | | | | model, bench model |
| narrow_sndr_mismatch, 10 samples | >= 72 dB | 74.87 to 77.28 dB | | | | model, bench model |
| model_agreement, 128 cycles from reset, six points a corner | <= 2 % | 0 to 0.78 % | 0 to 0.78 % | 0 to 0.78 % | 0 to 1.56 % | model against extracted, bench agreement |
| transistor_dc_tracking, six points a corner | <= 2 % | 0 to 0.78 % | 0 to 0.78 % | 0 to 0.78 % | 0 to 1.56 % | extracted, bench agreement |
| transistor_sndr, wide, 512 cycles at -6 dBFS | >= 40 dB | 52.61 dB | | | | extracted, bench sine |
| int1_settling, 32 MHz, full-scale step | <= 0.5 % | 0.0030 % | 0.269 % | 0.294 % | 0.0016 % | extracted, bench settling |
| ota1_dc_gain, mid swing | >= 55 dB | 62.1 dB | 56.8 dB | 61.2 dB | 63.8 dB | extracted, bench ota1_loop |
| ota1_phase_margin | >= 60 deg | 87.6 | 92.1 | 90.6 | 83.1 | extracted |
| ota1_cm_phase_margin | >= 45 deg | 137.6 | 142.7 | 132.3 | 138.0 | extracted |
| ota2_phase_margin | >= 60 deg | 90.0 | 90.3 | 101.2 | 87.6 | extracted integrator1 with OTA2 schematic, bench ota2_loop |
| ota2_cm_phase_margin | >= 45 deg | 103.9 | 109.7 | 100.7 | 102.9 | the same |
| startup, CM error 64 cycles after a 1 us ramp | <= 50 mV | 7.0 mV | 18.5 mV | 20.4 mV | 20.1 mV | extracted, bench startup |
| wide_power | <= 2.5 mW | 2.05 mW | | | | extracted, bench power |
| narrow_power | <= 1.2 mW | 0.87 mW | | | | extracted, bench power |
| logic_bench, 2132-cycle stream from the model | 0 failures | 0 | | | | RTL in Icarus, bench logic |
| logic_reset | 0 unknown outputs | 0 | | | | RTL in Icarus, bench logic |
| flow_violations | 0 | 0 | | | | routed logic, bench flow |
| flow_setup_slack, slow and fast Liberty, 5 % derate | >= 0 ns | 12.31 ns | | | | routed logic, bench flow |
| flow_hold_slack, slow and fast Liberty, 5 % derate | >= 0 ns | 0.118 ns | | | | routed logic, bench flow |
| clock_gap_min, clock_gap_max (project rows) | 0.3 to 1.0 ns | 0.50 to 0.61 | 0.79 to 0.97 | 0.76 to 0.94 | 0.33 to 0.41 | extracted, bench clock_gap |
| comparator_a/b_offset_sigma, 30 samples (project rows) | <= 0.028 of Vref | 0.0222 / 0.0278 | | | | schematic, bench comparator_offset |
| integrator1_area (reported) | | 187,950 um2 (404 x 465 um) | | | | extracted layout |

Supply power is taken from VDD alone; in the same run the 50 ohm reference
sources delivered a further 11.5 uW (wide) and 4.6 uW (narrow), which the
power bench prints as reference_uw. Power by block is in the
datasheet. Rows still open are listed in `signoff/pending`, which CI
prints, and `make test` leaves every row at every corner in
`build/signoff/*/report.json`.

In that run pytest passed 204 cases, `signoff run signoff/inis_dual.toml`
ended SIGNOFF PASS after 3841 s of spec checks and 425 s of faults on 8
cores (every row met, and the three planted faults caught: the OTA1
cascode bias by ota1_dc_gain at 51.9 dB, the units of Cs1 half B drawn
2 um small in schematic and layout by narrow_sndr at 34.0 dB, and the
hold one cycle short by logic_bench with 12 failures), and `signoff run
signoff/integrator1.toml` ended SIGNOFF PASS (DRC, LVS, capacitance
extraction, its five rows on Magic's extracted netlist, and the planted
layout fault caught by LVS). On that netlist int1_settling is 0.0030,
0.269, 0.294 and 0.0016 % and the OTA1 rows are those of the table.
`.ci/run` took 77 minutes and exited 0. A second fresh-clone run, of
commit 9c07d33 (docs only after 35b2ee1), met the same 25 rows but its
faults check stopped: two fault builds ran the layout script at once and
removed each other's temporary kit file. The layout script now takes a
temp directory of its own (design notes, Fault builds removed each
other's kit file), and `signoff run signoff/inis_dual.toml --only faults`
in a fresh clone of that commit built both faults and caught all three
(the same figures as above); its clean rerun of the rows, which the check
makes as well, had not ended when this was written, so its verdict was
not seen. One item of the project's own
stays in `signoff/pending`: the comparator offset sigma misses its budget
at slow_hot.

With integrator1 extracted, the wide-mode DC runs come out below the input
at 11 of their 12 points, by one decision in 128 (two at fast_cold,
dc_input 0; none at slow_cold, dc_input 0), and four narrow-mode runs one
decision above it, where the schematic gave no error at any point; the
model, which agrees with the input at every point, then differs from the
transistors by the same amount. 128 cycles from reset cannot tell a small
offset from the end state of the integrators, and this was not traced
further.

Other records, each with the runs that made it:
- `doc/datasheet.rst`: pins, operating conditions, every row with its
  margin, power by block, area and the estimates, with the plots of
  `make datasheet`.
- `doc/model.rst`: the model's equations, error terms, record lengths, and
  how each block parameter is simulated.
- `doc/dsm_digital.rst`: the logic back end, its testbenches and its flow.
- `doc/ota_gain.rst`: OTA1 and OTA2 gain at mid swing and at both ends of
  the swing, in both modes, at the four corners and at ff, 1.08 V, 125 C
  (`make ota-swing`, schematic).
- `doc/crossings.rst`: block benches at the crossings of the supply,
  temperature and passive ranges (`make crossings`).
- `doc/mismatch.rst`: capacitor ratios over 30 samples and the sine bench
  over three mismatch samples (`make mismatch`).
- `doc/design_review.rst` and `doc/design_notes.rst`: the review findings
  with what covers each, and every design failure met with its cause and
  fix.

Comparator offset over the corners, referred to y in units of Vref (bench
comparator_offset, 30 fixed seeds a corner, `make offset`, schematic). CI
holds tt to 0.028. slow_hot misses that budget after three recorded
attempts (design notes) and stays in `signoff/pending`; at slow_cold and
fast_cold some offset runs stopped in ngspice, and the sigma is taken over
those that completed.

| Corner | Run | Samples | A sigma | A mean | B sigma | B mean |
|---|---|---|---|---|---|---|
| tt | CI run above | 30 | 0.0222 | | 0.0278 | |
| slow_hot | `signoff sim ... comparator_offset --samples 30`, 2026-12-21 04:20 | 30 | 0.034 | -0.001 | 0.044 | -0.005 |
| slow_cold | the same command, 2026-12-21 04:52 | 27 of 30 | 0.021 | -0.001 | 0.027 | +0.005 |
| fast_cold | the same command, 2026-12-21 04:52 | 29 of 30 | 0.019 | -0.002 | 0.023 | -0.003 |

Bench comparator_delay (`make review`, schematic, 2026-12-20, before two
inverters were added to the late comparator phase) gives these decision
times from the strobe on the feedforward sum, and a 1 mV input decides
correctly right after a cycle at u = -1 (y 1.5 below the threshold) at
every corner. The shift is what is left of the large input at the sum.

| Corner | 1 mV | 0.1 mV | Decision window | Shift after u = -1 | Preamplifier tail, wide | Preamplifier tail, narrow |
|---|---|---|---|---|---|---|
| tt | 0.52 ns | 0.62 ns | 2.7 ns | 0.06 mV | 51.6 uA | 23.3 uA |
| slow_hot | 0.91 ns | 1.13 ns | 3.3 ns | 0.18 mV | 47.0 uA | 21.2 uA |
| slow_cold | 0.82 ns | 1.02 ns | 4.1 ns | 0.20 mV | 42.5 uA | 20.3 uA |
| fast_cold | 0.33 ns | 0.40 ns | 2.2 ns | 0.01 mV | 59.4 uA | 27.5 uA |

Simulation cost: in the CI run above the longest run was the sine bench
at tt, 2003 s of ngspice analysis for 533 cycles (8 cores loaded). Each
agreement run took up to 765 s for its transistor-level run and about
160 s more for the block parameters of its mode, and each model run about
310 s of block simulations and 40 s of model. The dsm_core decks use
trapezoidal integration with reltol = 1e-3, abstol = 1e-10, vntol = 1e-5
and rshunt = 1e12. That run used a 0.2 ns maximum step throughout. The
decks now take a 64th of the clock period (0.49 ns wide, 1.22 ns narrow)
and hold the step near 0.2 ns only over the quantizer's self-timed late
phase, through a time-step guard in `benches/frontend_sources.spice`
(design notes, CI run of 77 minutes). On the cost bench at tt with
integrator1 extracted (`signoff sim signoff/inis_dual.toml cost --corner
tt`, and with `--at narrow=1`, 2026-12-21 19:31, machine loaded) that
gives 3.06 s of CPU a cycle in the wide mode and 3.87 s in the narrow
mode, against 3.80 s and 6.17 s with the 0.2 ns step (the same commands
at 18:38). From these and the other runs listed there, the design notes
estimate .ci/run at about 61 minutes on 8 cores, against 77 for the CI
run above. `make cpu-table` prints the CPU seconds of every bench run
that the last `make test` left, with the sum and the longest run of each
bench.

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

@LAYOUT_FIGURES@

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
| `inis_dual/` | budget, ideal loop, behavioural model, the finger merge of the extracted netlist, and the measurements that the benches' post scripts run |
| `tables/` | gm/ID and gate-delay tables with the decks and scripts that generate them |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `layout/` | the integrator1 layout script |
| `tests/` | pytest cases, the planted faults under `tests/faults/`, and under `tests/cases/` the logic bench stream with its generator, the model's hand-set parameter files and the netlists of the finger-merge tests |
| `doc/` | datasheet, design review table, design notes, model and logic documents, and the generated plots and layout picture |
