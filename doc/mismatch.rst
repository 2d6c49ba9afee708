Mismatch
========

The kit draws mismatch for every device we use. A run with samples loads
the mismatch sections of the kit's model libraries (``mos_tt_mismatch``,
``cap_typ_mismatch`` and so on) with a fixed seed a sample. For cap_cmim the
draw is a multiplier on the area term, ``agauss(1, 0.01)`` scaled by
1/sqrt(area in um2), so a single capacitor has a sigma of 1 % / sqrt(A).
The comparator offsets come from the MOS draws and are in the README.

Capacitor ratios
----------------

The charge bench ``cap_ratio`` steps one plate of each capacitor by 1 V and
integrates the charge into the other, for both Cs1 halves (0.75 pF each)
and for Cu, C1, C2 and Cth of the feedforward network. Each capacitor is a
separate instance, so each takes its own draw. Figures below are from
``make mismatch`` (30 samples at tt, schematic, 2026-12-21).

========================= ============= ============ ==================
Figure                    Ideal         Mean         Sigma
========================= ============= ============ ==================
Cs1 half ratio A/B - 1    0             -123 ppm     592 ppm
C1/Cu                     4             3.9992       0.0078 (0.20 %)
C2/Cu                     3.333         3.3333       0.0066 (0.20 %)
Cth/Cu                    0.5           0.5000       0.0015 (0.29 %)
========================= ============= ============ ==================

The half-ratio sigma agrees with 1 % x sqrt(2 / 497) = 634 ppm for two
22.3 um squares. It moves the zero level by half the ratio error, about
3e-4 of Vref at one sigma. The drawn halves add a fixed part: the bench
``cs1_halves`` on the extracted integrator1 measured a charge-gain ratio
of 0.99981 (A/B) at tt on 2026-12-20, 0.99995 on the layout of the
morning of 2026-12-21, and 0.99998 on the mirrored layout of the evening
(which, before its halves were matched, gave 1.0007). The behavioural
model takes the latest figure as the mean of its half mismatch with the
random draw on top.

The means of the feedforward weights are exact because the sizes count
the kit's perimeter term (40 aF per um). With sizes chosen by area alone
the same bench gave 3.963, 3.307 and 0.504.

Modulator over three samples
----------------------------

``make mismatch`` also runs the sine bench (512 cycles at -6 dBFS, wide
mode) at tt over three mismatch samples, with the modulator configuration.
signoff runs the nominal case as well. The figures below come from the run
started at 01:50 on 2026-12-21, when that configuration still simulated
integrator1 as its schematic with its extracted port wiring (schematic);
``make mismatch`` was not rerun with integrator1 extracted.

============== ========== ==============
Run            SNDR       CPU time
============== ========== ==============
nominal        49.7 dB    2214 s
sample 1       52.9 dB    2374 s
sample 2       50.2 dB    2281 s
sample 3       48.9 dB    2234 s
============== ========== ==============

The 512-cycle figure scatters by about 3 dB with the record, so these
figures say that no sample breaks the loop, not how mismatch moves the
SNDR. The SNDR rows over mismatch come from the behavioural model. The CPU
times are high because twelve simulations shared the eight cores. An
earlier attempt with the extracted integrator1 in the modulator
configuration timed out in all four runs.
