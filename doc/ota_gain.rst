OTA gain over the output swing
==============================

The gain rows of the specification are taken at mid swing, but the
integrators do not stay there. x1' reaches +/-0.5 (0.125 V a side on OTA1)
and x2' reaches +/-0.81 (0.2 V a side on OTA2) at -1 dBFS. The behavioural
model takes each OTA's gain from the table below, at the corner it runs.

The figures come from the benches ota1_loop and ota2_loop, which hold the
integrator in phi2 and read the OTA gain (gm over output conductance) at
10 kHz from two shunt current injections. A DC servo through 1 MH holds the
summing nodes at vrefn, as in the running modulator, and sets the
differential output with the parameter swing:

===== ============================ ============================
swing OTA1 output, a side from vcm OTA2 output, a side from vcm
===== ============================ ============================
-1    -0.125 V (x1' = -0.5)        -0.2 V (x2' = -0.81)
0     0 (mid swing)                0 (mid swing)
1     +0.125 V (x1' = +0.5)        +0.2 V (x2' = +0.81)
===== ============================ ============================

The circuit is symmetric, so swing = -1 and 1 give the same gain to
within 0.01 dB. The tables give them once, as "ends". `make ota-swing`
runs every point: both benches, swing -1, 0 and 1, both modes, at tt,
slow_hot, slow_cold and fast_cold, and at the crossing of fast process
with 1.08 V and 125 C (fast_cold with vdd, dvdd, temp, vcm, vrefp and
vrefn overridden).

Gain of the resized OTA1
------------------------

OTA1 was resized for the skew corner (wider NMOS cascodes, boosters at
twice their current on a bias node of their own, input pair doubled, three
quarters of the fold current under CMFB control; design notes). Schematic,
``signoff sim signoff/integrator1.toml ota1_loop --schematic --at
swing=-1,0,1`` at the five corners of integrator1's limits, wide mode,
2026-12-21. The whole sweep of ``make ota-swing`` (both OTAs, both modes,
the fast, 1.08 V, 125 C crossing) was not rerun after the resize, so the
tables below it describe the first OTA1.

=========== ======== ======== ===============
Corner      OTA1     OTA1     CMFB loop gain
            wide mid wide end at 10 kHz
=========== ======== ======== ===============
tt          64.5     63.2     24.5
slow_hot    60.5     54.6     23.6
slow_cold   64.0     62.8     22.2
fast_cold   66.3     65.6     24.6
sf_hot      59.6     53.9     24.9
=========== ======== ======== ===============

The ends at slow_hot and sf_hot lose about 6 dB for the reason given under
"What limits the ends" below. No row is taken at the ends, and the model
takes the gain at the ends from its own block runs.

Gain with the wider mode
------------------------

The wider mode runs OTA1 at twice the wide-mode current, with one more
vbpc leg and the 300 um PMOS cascodes (design notes). Extracted layout,
``signoff sim signoff/integrator1.toml ota1_loop --at wider=1`` (and
``wider=0``, ``narrow=1``) at the five corners, mid swing, 2026-12-21.
Figures in dB, phase margin in degrees.

=========== ===== ====== ====== ============
Corner      Wide  Wider  Narrow Wider phase
                                margin
=========== ===== ====== ====== ============
tt          66.2  61.8   60.1   83.2
slow_hot    62.3  56.9   57.0   86.5
slow_cold   65.9  61.2   59.3   88.5
fast_cold   67.9  63.7   61.7   80.5
sf_hot      61.3  55.4   55.8   85.2
=========== ===== ====== ====== ============

Gain after the vbpc rebias
--------------------------

Schematic, `make ota-swing` on 2026-12-20 (configuration inis_dual,
benches ota1_loop and ota2_loop). Figures in dB.

=================== ======== ======== ========== ==========
Corner              OTA1     OTA1     OTA1       OTA1
                    wide mid wide end narrow mid narrow end
=================== ======== ======== ========== ==========
tt                  63.2     61.9     66.6       66.1
slow_hot            58.1     51.7     63.3       61.9
slow_cold           62.3     61.1     66.1       65.5
fast_cold           64.6     63.9     67.8       67.5
ff, 1.08 V, 125 C   57.4     50.9     63.2       61.8
=================== ======== ======== ========== ==========

=================== ======== ======== ========== ==========
Corner              OTA2     OTA2     OTA2       OTA2
                    wide mid wide end narrow mid narrow end
=================== ======== ======== ========== ==========
tt                  55.1     50.3     59.3       56.9
slow_hot            50.9     38.7     56.2       50.4
slow_cold           52.5     47.9     57.0       53.7
fast_cold           56.4     53.9     60.4       58.9
ff, 1.08 V, 125 C   51.6     39.0     57.7       51.7
=================== ======== ======== ========== ==========

The table was made with each booster as one 20 um finger. The layout
needs two 10 um fingers (a single finger broke the kit's latch-up tie
distance), and with them ota1_loop gives 56.8 dB at slow_hot and 62.1,
61.2 and 63.8 dB at tt, slow_cold and fast_cold at mid swing in the wide
mode (fresh-clone CI run, signoff/inis_dual.toml, 2026-12-21). The swing
sweep was not rerun with two fingers.

Gain before the rebias
----------------------

The same benches on the previous bias generator and OTA1 (vbpc leg at a
fixed current, 10 um boosters), same date. At the crossing the OTA1 loop
had no figure (--), because its common-mode loop gain was -3.5 dB at 10 kHz and
the post script found no crossover.

=================== ======== ======== ========== ========== ======== ======== ========== ==========
Corner              OTA1     OTA1     OTA1       OTA1       OTA2     OTA2     OTA2       OTA2
                    wide mid wide end narrow mid narrow end wide mid wide end narrow mid narrow end
=================== ======== ======== ========== ========== ======== ======== ========== ==========
tt                  62.4     61.2     67.0       66.1       55.1     50.6     60.2       55.8
slow_hot            55.4     50.2     62.4       55.2       51.0     39.0     56.3       43.2
slow_cold           61.5     60.4     66.8       66.0       52.5     48.0     58.1       53.8
fast_cold           63.7     63.1     68.5       68.1       56.2     53.8     61.7       59.8
ff, 1.08 V, 125 C   --       --       61.0       54.3       51.7     39.3     57.5       43.7
=================== ======== ======== ========== ========== ======== ======== ========== ==========

What limits the ends
--------------------

In the wide mode at 1.08 V an output at vcm + 0.125 V leaves about 0.40 V
for the PMOS source and cascode of OTA1, and their saturation voltages add
to 0.39 V at slow_hot. The ends therefore lose 6 dB there at any vbpc, and
OTA2, with 0.2 V a side, loses 12 dB. The narrow mode runs at 2/5 of the
current and keeps its ends within 1.4 dB (OTA1) of mid swing once vbpc
follows the mode.

Note that the common-mode loop gain of OTA1 at 10 kHz is low at every
corner (8 dB at tt) and only 1.9 dB at the crossing, so the common-mode
phase margins there describe a loop that barely regulates.
