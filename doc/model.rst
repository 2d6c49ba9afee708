Behavioural model
=================

``inis_dual/model.py`` runs the CIFF loop of the architecture cycle by
cycle, with the circuit's error terms written into the loop equations. It
reads one parameter file per mode (``params.json``, SI units) from the
block runs, and gives the two figures that the SNDR rows judge: the wide
peak SNDR and the narrow SNDR at -3 dBFS, each the worst over its noise
seeds.

::

    python3 -m inis_dual.model PARAMS.json [--seeds N] [--per-seed] [--ideal] [--only TERM]

It prints ``wide_peak_sndr_db`` or ``narrow_sndr_db`` (by the file's
mode), the level of that figure, the worst seed, the record length, every
parameter it used, which terms were on and its own CPU time. The OTA noise
values are estimates from ``.noise``, and the output says so.

Loop equations
--------------

We keep the loop's own states x1 = x1'/a1 and x2 = x2'/(a1 b2) in units of
Vref (a1 = 0.5, b2 = 0.6), and convert every voltage to units of Vref once,
when the coefficients are formed. With every term off the coefficients are
exactly those of the ideal loop in ``inis_dual/loop.py``, and the
decisions agree with ``loop.run`` bit for bit.

Quantizer, for each comparator k (A or B) on its own feedforward sum:

::

    y_k = u + (C1_k a1 / Cu_k) x1 + (C2_k a1 b2 / Cu_k) x2 + n_k
    QA  = [y_A > 0.5 + offset_a]
    QB  = [y_B > -0.5 + offset_b]
    v   = QA + QB - 1,    d_k = 2 Q_k - 1

The comparator offset bench finds each threshold on the whole quantizer,
so offset_a and offset_b already hold the error of Cth against Cu and the
comparator's own offset. Cth enters only the noise of the sum. The
preamplifier load csum_k scales the whole sum and so moves no decision.
It enters through the noise of the sum below.

First integrator. Each Cs1 half takes the input in phi1 and its own DAC
level d_k (+/-1 Vref) in phi2, and Cg dumps -x2' in the wide mode only:

::

    q1 = h_A (u - d_A) + h_B (u - d_B) - r x2 + n_1
    h_k = Cs_k / (a1 Ci1),    r = Cg b2 / Ci1 (wide) or 0 (narrow)
    Cs_A = cs1_a sqrt(rho),   Cs_B = cs1_b / sqrt(rho),   rho = cs1_half_ratio_mean

The drawn halves cs1_a and cs1_b carry the random part of the mismatch,
and rho carries the systematic ratio measured on the extracted layout.

Finite gain. Charge balance of the summing node, with the summing node at
-x/A at the end of both phases, gives

::

    x1_end = ((1 + m (1 + Cp1/Ci1)) x1 + q1) / (1 + m (1 + (Cp1 + Cs1 + Cg)/Ci1))
    m      = 1/A_mid + (1/A_end - 1/A_mid) (x1' / 0.5)^2

so the gain follows 1/A quadratically from ota1_gain at mid swing to
ota1_gain_swing_end at x1' = +/-0.5, and keeps falling beyond it. The gain is
taken at the state at the start of the phase. The second integrator is the
same with q2 = (Cs2 / (b2 Ci2)) x1 + n_2, Cp2, and its swing end at
x2' = +/-0.81.

Settling. The charge first lands on the summing node, where Ci sees the
OTA output load CL in series, so the output steps the wrong way by k q
before the OTA responds:

::

    k = Ci / (Cs + Cp + Cg + Ci CL / (Ci + CL)) * Ci / (Ci + CL)
    D = x_end - x + k q,   E = |D|,   S = slew tau,   tau = 1 / (2 pi f_unity)
    t_slew = max(E - S, 0) / slew
    left   = E - slew T                          if t_slew >= T
           = min(E, S) exp(-(T - t_slew) / tau)  otherwise
    x(n+1) = x_end - sign(D) left,   T = 0.5 / f_clock - dead_time

The OTA slews while the slope needed exceeds its slew rate, then settles
linearly. With the case parameters at full scale (u = +1, v = -1) the
summing node kicks 0.38 V a side, the output steps 0.34 V the wrong way and
travels 0.59 V a side, against the 0.34 V kick and 0.55 V travel of the
design review's third finding. Whatever is left at the end of phi2 stays
on the output; the model takes no credit for recovery in phi1.

Noise. Every noise source is referred to where it enters the loop and
drawn from ``numpy.random.default_rng(seed)``:

::

    var(n_1) = 4kT (Cs_A + Cs_B + Cg) / (a1 Ci1 Vref)^2 + ((Cs_A + Cs_B) / (a1 Ci1))^2 ota1_noise_v2 / Vref^2
    var(n_2) = 4kT Cs2 / (a1 b2 Ci2 Vref)^2 + (Cs2 / (b2 Ci2))^2 ota2_noise_v2 / Vref^2
    var(n_k) = 4kT (Cu_k + C1_k + C2_k + Cth_k + csum_k) / (Cu_k Vref)^2

The factor 4kT counts both phases and both sides of each sampling
capacitor. On the feedforward sums the two samples are the reset of the
sum on phi2e and the plate switches at the strobe.

Error terms
-----------

Each term can be switched off by name (``Params.without``, ``Params.only``,
or ``--only`` and ``--ideal`` on the command line).

=============== ==============================================================
Term            Off means
=============== ==============================================================
leak            infinite OTA gain
settling        both integrators reach x_end in every phase
ktc             no sampled kT/C noise
ota_noise       no OTA noise
offset          both comparator offsets zero
half_mismatch   both Cs1 halves at their mean, rho = 1
ratios          every capacitor ratio at its plan value (a1, b2, g, 4, 3.33, 0.5)
=============== ==============================================================

Assumptions
-----------

- The OTA output loads in phi2 are not in the parameter file. The model
  takes 0.35 pF a side for OTA1 and 0.15 pF for OTA2 (CMFB capacitors,
  cascode drains and wire, estimated from the OTA netlists), because the
  feedforward plates and Cs2 are off the outputs in phi2.
- Both integrators get the same window. The charge of the second
  integrator arrives when phi2 rises, so its real window is longer by the
  decision delay.

Record length and seeds
-----------------------

The wide figure uses 131,072 cycles and the narrow figure 262,144, four
seeds (1 to 4) by default. The quantization pattern of this loop changes
with the record, so the seed-to-seed scatter does not fall as fast as
1/sqrt(cycles), and the ideal figure itself moves with the record length:

================= ========== ========== ========== ==========
Ideal loop        32,768     65,536     131,072    262,144
================= ========== ========== ========== ==========
Wide peak         53.56 dB   53.01 dB   53.12 dB   53.01 dB
Narrow, -3 dBFS   77.94 dB   78.92 dB   78.14 dB   79.16 dB
================= ========== ========== ========== ==========

The architecture quotes 78.9 dB for the ideal narrow figure at 32,768
cycles. The ideal loop gives that figure at 65,536 cycles and 77.94 dB at
32,768, so the pytest cases hold the model to the ideal loop's own figures
(77.9, 53.6 and 49.5 dB without the resonator, at 32,768 cycles).

With every term on, seeds 1 to 8 give these spreads (highest less lowest):

=============== ========== ================== ==========
Figure          Cycles     Lowest to highest  Spread
=============== ========== ================== ==========
Wide peak       65,536     53.57 to 54.13 dB  0.56 dB
Wide peak       131,072    53.51 to 53.86 dB  0.35 dB
Narrow          65,536     76.30 to 76.97 dB  0.67 dB
Narrow          131,072    76.34 to 76.99 dB  0.66 dB
Narrow          262,144    76.26 to 76.68 dB  0.42 dB
=============== ========== ================== ==========

The chosen records are the shortest of these that keep the spread under
0.5 dB. A full wide sweep (23 levels, four seeds, 92 rows in one state
array) took 10.8 s of CPU and the narrow figure 12.8 s, 23.6 s together on
one core of a shared machine. Runs with fewer terms on are quicker.


Figures
-------

Model figures on the hand-set parameter files ``tests/cases/model_params_wide.json``
and ``model_params_narrow.json`` (architecture plan values, not block
runs), each term switched on alone, then all together. Each figure is the
worst of seeds 1 to 4, at 131,072 cycles (wide) and 262,144 cycles
(narrow), from ``python3 -m inis_dual.model FILE --ideal``, ``--only TERM``
or no option, run on 2026-12-21.

=============== ========================== ================
Terms on        Wide peak (level)          Narrow, -3 dBFS
=============== ========================== ================
none (ideal)    53.12 dB (-3.5 dBFS)       79.16 dB
leak            53.29 dB (-2.0 dBFS)       79.16 dB
settling        53.05 dB (-2.5 dBFS)       79.01 dB
ktc             52.95 dB (-3.0 dBFS)       77.62 dB
ota_noise       52.78 dB (-3.0 dBFS)       78.00 dB
offset          53.35 dB (-3.5 dBFS)       79.30 dB
half_mismatch   53.08 dB (-3.5 dBFS)       78.20 dB
ratios          53.11 dB (-2.5 dBFS)       79.16 dB
all             53.54 dB (-2.5 dBFS)       76.42 dB
=============== ========================== ================

In the narrow mode the noise terms and the 1 sigma half mismatch cost
about 2.7 dB together, close to the 77 dB that the budget predicts. In
the wide mode every term is smaller than the loop's own pattern, and the
figure with every term on lies above the ideal one, because the noise
breaks up the idle pattern of the ideal loop at these levels.


Block parameters
----------------


The behavioural model takes its circuit figures from short simulations of
the cells at the corner and mismatch sample of its own run
(``inis_dual/block_params.py``). The bench model runs them for both modes,
writes ``params_wide.json`` and ``params_narrow.json`` into its run folder and
runs the model on them. The bench agreement runs them for the mode of its
point, after its transistor-level run. Each simulation has its own folder
under the run, and nothing is cached or shared between runs.

.. list-table::
   :header-rows: 1

   * - Parameters
     - How they are found
   * - cs1_a, cs1_b, ci1, cg, cs2, ci2, cu_*, c1_*, c2_*, cth_*
     - charge for a 1 V step on a copy of every cap_cmim of the cells, sized as in the netlist and under the run's header, so a mismatch sample carries the kit's draw; the mean of the p and n sides
   * - ota1_gain, ota2_gain, ota*_gain_swing_end, ota*_unity_hz
     - ``benches/params_ota1.sp`` and ``params_ota2.sp``, each integrator held in phi2 as in ota1_loop and ota2_loop; the gain at mid swing and the lower of the two swing ends, the crossover of the return ratio
   * - cp1, cp2
     - the feedback factor of the same loop data at 1 MHz, less Cs1 and Cg (wide mode only) or Cs2
   * - ota1_slew_v_per_s, ota2_slew_v_per_s
     - a charge step on the summing nodes of the same deck (0.2 V a side at the output), the steepest differential rate from 10 to 90 % of the step
   * - ota1_noise_v2, ota2_noise_v2
     - an estimate: .noise of the same deck from 1 kHz to 10 GHz on the top plates of the sampling capacitor, the spectra of the OTA's own devices only (the model counts the switches' kT/C), times ((Cs1 + Cg)/Cs1)^2 in the wide mode
   * - csum_a, csum_b
     - the attenuation of u onto each feedforward sum at 1 MHz, quantizer held in phi1 (``benches/params_sums.sp``)
   * - offset_a, offset_b
     - ``benches/comparator_offset.sp`` with 7 halvings (4e-3 of Vref) under the run's seed
   * - dead_time_s
     - ``benches/params_timing.sp``, the running modulator on the first two decisions after reset at dc_input 0.25; half a period less the shortest time from the later DAC half's connection to the fall of phi2
   * - cs1_half_ratio_mean
     - 0.99998, the figure of bench cs1_halves on the extracted mirrored integrator1 (``signoff/integrator1.toml``, tt, 2026-12-21 evening), written in the code; the charge deck measures each capacitor alone, so this is the part of the half mismatch that the wiring adds


The kit draws mismatch in the order of the instances of each deck, so the
capacitors and comparators of a mismatch sample are draws of its seed and
not the devices of a transistor-level deck with that seed. The decks run
on integrator1's extraction (its fingers merged, ``make extracted``), so
cp1 and the OTA1 figures carry the drawn wiring. The
timing run decides with 0.25 of Vref to spare, so its dead time leaves out
a slow decision near a threshold.

Figures at tt from ``signoff sim signoff/inis_dual.toml model --corner
tt --samples 0`` (the model step of ``make datasheet``, started 11:16 on
2026-12-21, integrator1 extracted with its fingers merged, the other
blocks schematic). The simulations of both modes took 254 s of CPU on a
machine with a load near 10: 87 s for the two offset runs, 48 s for the
two timing runs, 93 s for the four OTA decks and 26 s for the rest. The
model then gave a wide peak of 52.78 dB at -3.0 dBFS and 77.06 dB in the
narrow mode, as in the CI run of the README.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Wide
     - Narrow
   * - dead_time_s
     - 0.988 ns
     - 0.979 ns
   * - cs1_a, cs1_b
     - 749.7 fF
     - 749.7 fF
   * - ci1, cg
     - 2999 fF, 64.0 fF
     - 2999 fF, 64.0 fF
   * - cs2, ci2
     - 300.1 fF, 500.5 fF
     - 300.1 fF, 500.5 fF
   * - cp1, cp2
     - 555 fF, 47.8 fF
     - 452 fF, 45.7 fF
   * - cu, c1, c2, cth (A and B)
     - 50.0, 200.0, 166.7, 25.0 fF
     - same
   * - csum_a, csum_b
     - 70.3 fF
     - 65.6 fF
   * - ota1_gain, ota1_gain_swing_end
     - 1272 (62.1 dB), 1088 (60.7 dB)
     - 2012 (66.1 dB), 1890 (65.5 dB)
   * - ota2_gain, ota2_gain_swing_end
     - 572 (55.2 dB), 327 (50.3 dB)
     - 922 (59.3 dB), 705 (57.0 dB)
   * - ota1_unity_hz, ota2_unity_hz
     - 187 MHz, 134 MHz
     - 106 MHz, 77.2 MHz
   * - ota1_slew_v_per_s, ota2_slew_v_per_s
     - 229 V/us, 271 V/us
     - 105 V/us, 108 V/us
   * - ota1_noise_v2, ota2_noise_v2
     - 1.12e-8 V^2, 9.11e-8 V^2
     - 1.09e-8 V^2, 8.06e-8 V^2
   * - offset_a, offset_b
     - -0.0020, +0.0020
     - -0.0020, +0.0020

On the schematic (the same command at 04:39 on 2026-12-21) cp1 was 328
and 301 fF, the OTA1 unity-gain frequency 252 and 139 MHz, its slew rate
284 and 134 V/us, its noise 1.62e-8 and 1.51e-8 V^2 and the dead time
0.770 and 0.756 ns, and the model gave 52.96 and 76.88 dB. The drawn
integrator1 adds about 227 fF on each summing node in the wide mode: its
wiring, and the device capacitance that the extraction counts finger by
finger (design notes, Extracted integrator1 too slow). The two were not
measured apart.

The agreement bench runs ``benches/agreement.sp`` on the same netlist and
options as the former deck bench. At tt, dc_input = 0.25 and narrow = 0
both gave the same 128 decisions and transistor_error_pct = 0 (the deck
bench in 342 s and the command in 354 s of ngspice analysis, 2026-12-21).
