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

Every figure below comes from the transistor-level schematic (no layout is
extracted yet), from runs of `signoff/inis_dual.toml` on 2026-12-20. The
SNDR rows of the specification come from the behavioural model, which is
not built yet, so they have no figure.

RESULTS_TABLE

Supply power is taken from VDD alone. The 50 ohm reference sources deliver a
further 6 uW (wide) and 2.4 uW (narrow), which the power bench prints as
reference_uw.

Rows still open are listed in `signoff/pending`, which CI prints, and
`make test` leaves every row at every corner in
`build/signoff/inis_dual/report.json`.

Outside the rows, the comparator resolves in 0.79 ns at 1 mV and 0.99 ns at
0.1 mV on the feedforward sum at slow_cold (bench comparator_delay), and
VREFP supplies 39.8 uA on average during phi2 at v = 0 and tt (bench
vref_current), which is the charge of the two half DACs alone.

Simulation cost: the whole modulator (302 MOS) takes 2.4 s of CPU a clock
cycle at tt over 16 wide-mode cycles from power-up (bench cost, 2026-12-20,
idle machine), and 3.1 s a cycle over the 533 cycles of the sine bench.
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
