Crossings
=========

The locked corners put slow transistors with a low supply and wcs
passives, and fast transistors with a high supply and bcs passives. The
specification's ranges allow other combinations, and we run each block's
shortest bench once at those, outside CI. ``make crossings`` runs
``crossings/crossings.toml``, a configuration of the project's own with
the corners below, the same benches as ``signoff/inis_dual.toml`` (with
integrator1's extraction, its fingers merged by ``make extracted``) and rows that repeat the limits of the
specification and of the block budgets.

===================== ======= ======= ======= ============== ==============================================
Corner                Process Supply  Temp.   Res. and cap.  What it checks
===================== ======= ======= ======= ============== ==============================================
slow_cold             ss      1.08 V  -40 C   wcs            switch resistance, comparator speed
fast_hot_low          ff      1.08 V  125 C   bcs            leakage on floating nodes, boosted gates, gaps
slow_hot_small_caps   ss      1.08 V  125 C   bcs            slow transistors against small capacitors
fast_cold_large_caps  ff      1.32 V  -40 C   wcs            fast transistors against large capacitors
===================== ======= ======= ======= ============== ==============================================

slow_cold is the locked corner of the same name. The benches are
ota1_loop, ota2_loop, settling, startup, clock_gap, comparator_delay, the
comparator offset bench without mismatch (the systematic threshold error)
and one agreement run a mode at dc_input = 0.25.

Results
-------

Figures below come from ``make crossings JOBS=3`` started at 10:09 on
2026-12-21, which ended SIGNOFF PASS (13 of 13 rows met, 2989 s of spec
checks, on a machine shared with a CI run), transistor level with
integrator1 extracted and its fingers merged (the other blocks
schematic), from the run logs of ``build/signoff/crossings``. No run
stopped in ngspice. The comparator offset bench runs without mismatch, so
its thresholds are the systematic error.

=================================== ========= ============ ============= ============== =========
Figure                              slow_cold fast_hot_low slow_hot_     fast_cold_     Limit
                                                           small_caps    large_caps
=================================== ========= ============ ============= ============== =========
OTA1 DC gain (dB)                   61.2      57.3         56.8          63.8           >= 55
OTA1 phase margin (deg)             90.6      84.3         89.1          86.1           >= 60
OTA1 CM phase margin (deg)          132.3     149.0        145.1         132.5          >= 45
OTA1 CM loop gain at 10 kHz (dB)    9.3       4.6          6.1           10.5
OTA2 DC gain (dB)                   52.5      51.6         50.9          56.4
OTA2 phase margin (deg)             101.2     86.8         88.9          88.9           >= 60
OTA2 CM phase margin (deg)          100.7     119.7        112.4         101.0          >= 45
int1_settling (%)                   0.294     0.089        0.020         0.0005         <= 0.5
startup CM error (mV)               20.4      6.0          14.6          15.7           <= 50
clock gap, shortest (ns)            0.76      0.53         0.79          0.33           >= 0.3
clock gap, longest (ns)             0.94      0.64         0.97          0.41           <= 1.0
phi1e lead on phi1 (ns)             0.57      0.36         0.58          0.24
decision at 1 mV (ns)               0.81      0.65         0.92          0.32           <= 1.0
decision at 0.1 mV (ns)             1.01      0.80         1.10          0.39
preamplifier tail (uA)              42.5      55.7         47.1          59.3
1 mV after a cycle at u = -1        correct   correct      correct       correct
Threshold A error (of Vref at y)    -0.0024   -0.0015      -0.0015       -0.0024        +/-0.03
Threshold B error (of Vref at y)    0.0034    0.0015       0.0015        0.0024         +/-0.03
Sum gain (mV per unit of y)         49.2      48.5         48.8          48.8
DC tracking, dc_input 0.25 wide     0.78 %    0.78 %       0.78 %        0.78 %         <= 2 %
DC tracking, dc_input 0.25 narrow   0.78 %    0.00 %       0.00 %        0.00 %         <= 2 %
=================================== ========= ============ ============= ============== =========

Every row holds at every crossing. The thinnest margins are the longest
clock gap with slow transistors and small capacitors (0.97 ns against
1.0 ns), the shortest gap at fast_cold_large_caps (0.33 ns against
0.3 ns) and the OTA1 gain at slow_hot_small_caps (56.8 dB). The OTA1
common-mode loop gain is low at fast_hot_low (4.6 dB at 10 kHz), which
leaves the output common mode to the stiffness of the fold currents. No
row covers that, and ``doc/ota_gain.rst`` has the figure over the swing.
A DC tracking error of 0.78 % is one decision in the 128 of the run.

An earlier ``make crossings`` (started 00:38 on 2026-12-21, with Magic's
netlist of integrator1, finger by finger) was stopped before its verdict;
its agreement run in the wide mode at fast_cold_large_caps had stopped in
ngspice with "timestep too small" at 1.77 us, before the repairs in the
design notes (Modulator runs stopped with "timestep too small"). In the
run above it completed.

Not run at the crossings: the comparator offset over mismatch samples
(``make offset`` covers the four locked corners).
