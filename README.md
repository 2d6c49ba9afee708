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
 CLK --> clock_gen --> phi1, phi1e, phi2, phi2e, strobe         comparator A (+0.5)   comparator B (-0.5)
 IREF, NARROW --> bias_gen --> vbp, vbpc, vbn, vbnc               | da_p/da_n            | db_p/db_n
                                                                  +--> SR latch --> QA   +--> SR latch --> QB
```

The output code is v = QA + QB - 1. Each comparator drives one half of the
first sampling capacitor through two return-to-zero lines, so a late decision
delays the DAC connection and never applies the previous level.

## Results

Figures from the transistor-level schematic (no layout extracted yet), run
with `signoff sim signoff/inis_dual.toml BENCH --corner tt` on 2026-12-20.
The SNDR rows of the specification come from the behavioural model, which is
not built yet, so they have no figure.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| transistor_sndr, wide mode, 512 cycles at -6 dBFS | >= 40 dB | 47.4 dB | tt | schematic, bench sine |
| transistor_dc_tracking, +0.25 FS, wide | <= 2 % | 0.78 % | tt | schematic, bench agreement |
| transistor_dc_tracking, -0.25 FS, narrow | <= 2 % | 0.00 % | tt | schematic, bench agreement |
| int1_settling, 32 MHz, full-scale step | <= 0.5 % | 0.0002 % | tt | schematic, bench settling |
| ota1_dc_gain | >= 55 dB | 61.4 dB | tt | schematic, bench ota1_loop |
| ota1_phase_margin / cm_phase_margin | >= 60 / 45 deg | 92.2 / 140.6 deg | tt | schematic, bench ota1_loop |
| ota2_phase_margin / cm_phase_margin | >= 60 / 45 deg | 90.3 / 103.6 deg | tt | schematic, bench ota2_loop |
| wide_power | <= 2.5 mW | 1.89 mW | tt | schematic, bench power |
| narrow_power | <= 1.2 mW | 0.79 mW | tt | schematic, bench power |
| startup, CM error 64 cycles after a 1 us ramp | <= 50 mV | 4.0 mV | tt | schematic, bench startup |
| wide_peak_sndr, narrow_sndr and their mismatch rows | >= 48 / 72 dB | not built | | model |

Supply power is taken from VDD alone. The 50 ohm reference sources deliver a
further 6 uW (wide) and 2.4 uW (narrow), which the power bench prints as
reference_uw.

Every row at every corner, as the last CI run judged it, is in
`build/signoff/inis_dual/report.json` after `make test`. Rows still open are
listed in `signoff/pending`, which CI prints.

Simulation cost: the whole modulator (283 MOS) takes 3.0 s of CPU a clock
cycle at tt over 16 wide-mode cycles from power-up (bench cost, 2026-12-20),
and 2.1 s a cycle over the 533 cycles of the sine bench.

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
