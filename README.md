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

Every figure below comes from the transistor-level schematic, with estimated
wire loads and before integrator1 was drawn, from runs of `signoff/inis_dual.toml` on 2026-12-20. The
SNDR rows of the specification come from the behavioural model, which is
not built yet, so they have no figure.

| Row | Limit | Worst figure (corner) | Every corner | Source |
|---|---|---|---|---|
| transistor_sndr, wide mode, 512 cycles at -6 dBFS | >= 40 dB | 51.9 dB (tt) | tt only | schematic, bench sine |
| transistor_dc_tracking, 128 decisions from reset | <= 2 % | 0.78 % (fast_cold, narrow, +/-0.25 FS) | 22 of 24 runs; 0.00 % in all six at tt; two runs stop in ngspice (pending) | schematic, bench agreement |
| int1_settling, 32 MHz, full-scale step | <= 0.5 % | 0.091 % (slow_cold) | tt 0.0008, slow_hot 0.0007, fast_cold 0.0014 % | schematic, bench settling |
| ota1_dc_gain | >= 55 dB | 56.7 dB (slow_hot) | tt 61.5, slow_cold 61.4, fast_cold 60.7 dB | schematic, bench ota1_loop |
| ota1_phase_margin | >= 60 deg | 90.7 deg (fast_cold) | 92.0 to 94.4 deg elsewhere | schematic, bench ota1_loop |
| ota1_cm_phase_margin | >= 45 deg | 134.8 deg (slow_cold) | 140.5 to 153.1 deg elsewhere | schematic, bench ota1_loop |
| ota2_phase_margin | >= 60 deg | 87.5 deg (fast_cold) | 90.3 to 92.0 deg elsewhere | schematic, bench ota2_loop |
| ota2_cm_phase_margin | >= 45 deg | 101.2 deg (slow_cold) | 102.6 to 109.0 deg elsewhere | schematic, bench ota2_loop |
| wide_power | <= 2.5 mW | 1.91 mW (tt) | tt only | schematic, bench power |
| narrow_power | <= 1.2 mW | 0.82 mW (tt) | tt only | schematic, bench power |
| startup, CM error 64 cycles after a 1 us ramp | <= 50 mV | 33.1 mV (fast_cold, OTA2) | tt 16.9, slow_hot 10.3, slow_cold 1.7 mV | schematic, bench startup |
| wide_peak_sndr, narrow_sndr and their mismatch and stretch rows | >= 48 / 72 dB | no figure | the model is not built | model |
| model_agreement | <= 2 % | no figure | the model is not built | model |

These figures come from `make test` on a fresh clone, run at 19:53 and
again at 20:23 on 2026-12-20 (`signoff run signoff/inis_dual.toml`), which
gave the same figures. The first run's one failure outside the pending list
was the DC tracking row, which is now listed, and the second ended SIGNOFF
OPEN. OTA1's loop crosses over at 166 MHz at slow_hot
and 252 to 343 MHz elsewhere, which at a feedback factor of 0.6 puts its
GBW at 275 MHz or more.

Supply power is taken from VDD alone. The 50 ohm reference sources deliver a
further 6 uW (wide) and 2.4 uW (narrow), which the power bench prints as
reference_uw.

Rows still open are listed in `signoff/pending`, which CI prints, and
`make test` leaves every row at every corner in
`build/signoff/inis_dual/report.json`.

The quantizer was reworked after the runs above (preamplifier biased from
vbn, offset storage, held decision lines). With it, on 2026-12-20 and from
the schematic: settling at tt gives 0.0013 %, and agreement at tt with
dc_input = 0.25 in the wide mode gives a DC tracking error of 0 %, startup
at fast_cold gives 32.1 mV, and sine at tt gives 51.1 dB in 1195 s of CPU
(2.2 s a cycle, 347 MOS). The other rows and corners have not been rerun with this
quantizer. The first netlist of this quantizer, with the reset-window
inverter at twice its present width, stopped with "timestep too small" at
the phi1 edge in both the sine run (4.56 us) and the agreement run
(0.94 us), the open problem of the design notes.

Comparator offset, referred to y in units of Vref (bench comparator_offset,
30 fixed seeds, `make offset`, schematic, 2026-12-20). The project rows
comparator_a_offset_sigma and comparator_b_offset_sigma hold sigma to
0.028, the budget of the design review.

| Corner | A sigma | A mean | B sigma | B mean | Sum gain (mV per unit of y) |
|---|---|---|---|---|---|
| tt | 0.027 | -0.003 | 0.025 | -0.006 | 49.0 |
| slow_hot | 0.053 | -0.010 | 0.049 | -0.010 | 50.2 |
| slow_cold | 0.027 | -0.002 | 0.026 | -0.004 | 49.4 |
| fast_cold | 0.035 | -0.000 | 0.033 | -0.010 | 47.7 |

slow_hot and fast_cold miss the 0.028 budget, and the design notes record
the three attempts. The fast_cold figures are over 26 samples, because 4
runs stopped with "timestep too small" at the comparator reset. Outside the rows, bench comparator_delay (run by `signoff sim` as
`make review` does, schematic, 2026-12-20) gives these decision times from
the strobe on the feedforward sum, and a 1 mV input decides correctly
right after a cycle at u = -1 (y 1.5 below the threshold) at every corner.

| Corner | 1 mV | 0.1 mV | Decision window | Shift after u = -1 | Preamplifier tail, wide | Preamplifier tail, narrow |
|---|---|---|---|---|---|---|
| tt | 0.52 ns | 0.62 ns | 2.7 ns | 0.06 mV | 51.6 uA | 23.3 uA |
| slow_hot | 0.91 ns | 1.13 ns | 3.3 ns | 0.18 mV | 47.0 uA | 21.2 uA |
| slow_cold | 0.82 ns | 1.02 ns | 4.1 ns | 0.20 mV | 42.5 uA | 20.3 uA |
| fast_cold | 0.33 ns | 0.40 ns | 2.2 ns | 0.01 mV | 59.4 uA | 27.5 uA |

The decision window runs from the strobe to the comparator reset, and the
shift is what is left of the large input at the sum, in the same units as
the 1 mV input. The narrow-mode currents come from the same bench with
narrow = 1 (still at 32 MHz).

VREFP supplies 39.8 uA on average during phi2 at v = 0 and tt (bench
vref_current, first-cut quantizer), which is the charge of the two half
DACs alone.

Simulation cost: the first-cut modulator (302 MOS) takes 2.4 s of CPU a clock
cycle at tt over 16 wide-mode cycles from power-up (bench cost, 2026-12-20,
idle machine), and 1.8 to 2.3 s a cycle over the 533 cycles of the sine
bench (985 s and 1235 s of CPU in the two runs above, the longest run of
CI). A whole `signoff run` takes 21 to 26 minutes on 8 cores.
The runs use trapezoidal integration with abstol = 1e-10, vntol = 1e-5 and
rshunt = 1e12, set in `signoff/inis_dual.toml`; Gear integration stopped
with "timestep too small" at the phi1 edge in 10 of 24 DC runs (see the
design notes).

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
metal 4 columns at the right edge. The settling row is signed off on the
extracted netlist in `signoff/integrator1.toml`, and `signoff/inis_dual.toml`
simulates the same extraction wherever integrator1 appears.

| Figure | Extracted layout | Schematic | Run |
|---|---|---|---|
| DRC, LVS | 0 errors, match | | `signoff run signoff/integrator1.toml` |
| Area | 187,951 um2 (404 x 465 um) | | same run |
| Wiring capacitance | 3.45 pF in all | estimated loads | same run |
| int1_settling, tt | 0.052 % | 0.0008 % | same run |
| int1_settling, slow_hot | 0.061 % | 0.0007 % | same run |
| int1_settling, slow_cold | 0.275 % | 0.091 % | same run |
| int1_settling, fast_cold | 0.012 % | 0.0014 % | same run |
| OTA1 DC gain, tt | 61.7 dB | 61.5 dB | `signoff sim signoff/inis_dual.toml ota1_loop --corner tt` |
| OTA1 phase margin, tt | 92.3 deg | 92.0 deg | same run |
| OTA1 CM phase margin, tt | 138.9 deg | 140.5 deg | same run |
| OTA1 loop crossover, tt | 191 MHz | 252 MHz | same run |
| int1_settling in the modulator configuration, tt | 0.052 % | 0.0008 % | `signoff sim signoff/inis_dual.toml settling --corner tt` |
| Cs1 charge gain, half A / half B, tt | 0.24971 / 0.24975, ratio 0.99981 | | `signoff sim signoff/integrator1.toml cs1_halves --corner tt` |

At the other corners the extracted OTA1 loop gives 56.2 dB, 94.5 deg and
153.2 deg at slow_hot, 61.4 dB, 94.8 deg and 133.1 deg at slow_cold, and
61.6 dB, 90.3 deg and 139.8 deg at fast_cold (gain, phase margin, CM phase
margin, same bench). All runs are from 2026-12-20. The schematic column is the README's earlier
figure with estimated wire loads. The longest simulation of the integrator1
run is settling at slow_hot, 190 s of CPU, and the whole run takes 7 minutes
on two cores. The extracted outputs carry about 220 fF of wiring and the
summing nodes about 125 fF, and the slow_cold error is three times the
schematic one (see the design notes). The Cs1 ratio becomes the mean half
mismatch of the behavioural model once that exists. The same cs1_halves deck
run outside signoff with reltol = 1e-4 instead of 1e-5 gave a ratio of
0.9998063 against 0.9998059, so the figure is resolved far below 0.01 %.

## Tools

The project needs ngspice 45 with the OSDI PSP models of the IHP SG13G2 kit
(in `$PDK_ROOT/ihp-sg13g2`), Python 3.11, GNU make and `signoff`, the
project's sign-off command. `signoff` runs every bench at the corners of
`signoff/inis_dual.limits.toml` and judges each row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

## Commands

```
make sim      # transistor-level modulator at tt: 512-cycle sine, then the DC tracking runs
make offset   # comparator offsets, 30 mismatch samples at each corner
make test     # pytest, then signoff run on every configuration in signoff/
```

`make layout` runs the layout script with `$PYTHON_EXE` (a Python with the
klayout module). Both create the Python environment in `.venv` (pinned numpy, scipy,
matplotlib and pytest) on first use. Other targets: `make tables` rebuilds
the gm/ID and gate-delay tables, `make budget` prints the noise and OTA
budget with the ideal-loop figures, `make cost` runs the cost bench and
`make review` runs the design-review benches outside the rows.

## Contents

| Path | What it holds |
|---|---|
| `blocks/` | one subcircuit a file: ota1, ota2, boot_switch, integrator1, integrator2, comparator, quantizer, bias_gen, clock_gen, dsm_core |
| `benches/` | ngspice decks, one a bench, and the shared front end of the dsm_core decks |
| `inis_dual/` | budget, ideal loop and the measurements that the benches' post scripts run |
| `tables/` | gm/ID and gate-delay tables with the decks and scripts that generate them |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `layout/` | the integrator1 layout script |
| `tests/` | pytest cases, and the planted faults under `tests/faults/` |
| `doc/` | design review table, design notes and the generated layout picture |
