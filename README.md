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

Every figure below comes from the transistor-level schematic (no layout is
extracted yet), from runs of `signoff/inis_dual.toml` on 2026-12-20. The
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

Outside the rows, the comparator resolves in 0.79 ns at 1 mV and 0.99 ns at
0.1 mV on the feedforward sum at slow_cold (bench comparator_delay run by
`signoff sim` as `make review` does, schematic, 2026-12-20), and VREFP supplies 39.8 uA on average during phi2 at v = 0 and tt (bench
vref_current, same run), which is the charge of the two half DACs alone.

Simulation cost: the whole modulator (302 MOS) takes 2.4 s of CPU a clock
cycle at tt over 16 wide-mode cycles from power-up (bench cost, 2026-12-20,
idle machine), and 1.8 to 2.3 s a cycle over the 533 cycles of the sine
bench (985 s and 1235 s of CPU in the two runs above, the longest run of
CI). A whole `signoff run` takes 21 to 26 minutes on 8 cores.
The runs use trapezoidal integration with abstol = 1e-10, vntol = 1e-5 and
rshunt = 1e12, set in `signoff/inis_dual.toml`; Gear integration stopped
with "timestep too small" at the phi1 edge in 10 of 24 DC runs (see the
design notes).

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
make test     # pytest, then signoff run on every configuration in signoff/
```

Both create the Python environment in `.venv` (pinned numpy, scipy,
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
| `tests/` | pytest cases, and the planted faults under `tests/faults/` |
| `doc/` | design review table and design notes |
