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
sf_hot_low            sf      1.08 V  125 C   wcs            booster headroom (PMOS Vsg less NMOS Vgs)
sf_cold_high          sf      1.32 V  -40 C   bcs            the same skew at the other ends
fs_hot_low            fs      1.08 V  125 C   wcs            the opposite skew
fs_cold_high          fs      1.32 V  -40 C   bcs            the opposite skew at the other ends
===================== ======= ======= ======= ============== ==============================================

slow_cold is the locked corner of the same name. The benches are
ota1_loop, ota2_loop, settling, startup, clock_gap, comparator_delay, the
comparator offset bench without mismatch (the systematic threshold error)
and one agreement run a mode at dc_input = 0.25.

Results
-------

Figures below come from ``make crossings JOBS=7`` started at 21:36 on
2026-12-21 on commit afc2921 (the resized OTA1 and the redrawn
integrator1), which ended SIGNOFF PASS (13 of 13 rows met at all eight
corners, 1725 s of spec checks), transistor level with integrator1
extracted and its fingers merged (the other blocks schematic), from the
run logs of ``build/signoff/crossings``. No run stopped in ngspice. The
comparator offset bench runs without mismatch, so its thresholds are the
systematic error.

=================================== ========= ============ ============= ============== =========
Figure                              slow_cold fast_hot_low slow_hot_     fast_cold_     Limit
                                                           small_caps    large_caps
=================================== ========= ============ ============= ============== =========
OTA1 DC gain (dB)                   64.0      60.4         60.4          66.3           >= 55
OTA1 phase margin (deg)             89.5      84.8         87.6          86.3           >= 60
OTA1 CM phase margin (deg)          109.0     118.1        117.6         113.2          >= 45
OTA1 CM loop gain at 10 kHz (dB)    21.9      23.2         21.8          25.8
OTA2 DC gain (dB)                   52.5      51.6         51.0          56.4
OTA2 phase margin (deg)             94.5      86.4         88.8          88.9           >= 60
OTA2 CM phase margin (deg)          102.2     121.4        113.6         101.8          >= 45
int1_settling (%)                   0.102     0.0030       0.066         0.0021         <= 0.5
startup CM error (mV)               14.1      10.7         18.6          12.4           <= 50
clock gap, shortest (ns)            0.74      0.51         0.78          0.33           >= 0.3
clock gap, longest (ns)             0.90      0.61         0.93          0.39           <= 1.0
decision at 1 mV (ns)               0.81      0.65         0.92          0.32           <= 1.0
decision at 0.1 mV (ns)             1.01      0.80         1.10          0.39
preamplifier tail (uA)              42.5      55.7         47.1          59.3
1 mV after a cycle at u = -1        correct   correct      correct       correct
Threshold A error (of Vref at y)    -0.0024   -0.0015      -0.0015       -0.0024        +/-0.03
Threshold B error (of Vref at y)    0.0034    0.0015       0.0015        0.0024         +/-0.03
DC tracking, dc_input 0.25 wide     0.00 %    0.00 %       0.00 %        0.00 %         <= 2 %
DC tracking, dc_input 0.25 narrow   0.00 %    0.00 %       0.00 %        0.00 %         <= 2 %
=================================== ========= ============ ============= ============== =========

=================================== ========== ============ ========== ============ =========
Figure                              sf_hot_low sf_cold_high fs_hot_low fs_cold_high Limit
=================================== ========== ============ ========== ============ =========
OTA1 DC gain (dB)                   59.6       66.0         60.7       66.6         >= 55
OTA1 phase margin (deg)             88.8       84.7         88.6       84.7         >= 60
OTA1 CM phase margin (deg)          114.8      116.0        115.3      116.4        >= 45
OTA1 CM loop gain at 10 kHz (dB)    24.5       24.3         23.4       23.3
OTA2 DC gain (dB)                   47.2       51.0         53.8       58.2
OTA2 phase margin (deg)             88.6       87.7         89.2       88.8         >= 60
OTA2 CM phase margin (deg)          115.3      102.5        112.9      104.5        >= 45
int1_settling (%)                   0.022      0.0018       0.039      0.0052       <= 0.5
startup CM error (mV)               23.2       7.8          11.2       9.8          <= 50
clock gap, shortest (ns)            0.62       0.39         0.63       0.39         >= 0.3
clock gap, longest (ns)             0.74       0.47         0.76       0.47         <= 1.0
decision at 1 mV (ns)               0.72       0.39         0.79       0.39         <= 1.0
decision at 0.1 mV (ns)             0.88       0.45         0.94       0.46
preamplifier tail (uA)              50.2       53.8         52.3       56.0
1 mV after a cycle at u = -1        correct    correct      correct    correct
Threshold A error (of Vref at y)    -0.0024    -0.0015      -0.0024    -0.0015      +/-0.03
Threshold B error (of Vref at y)    0.0034     0.0015       0.0024     0.0015       +/-0.03
DC tracking, dc_input 0.25 wide     0.00 %     0.00 %       0.00 %     0.00 %       <= 2 %
DC tracking, dc_input 0.25 narrow   0.00 %     0.00 %       0.00 %     0.00 %       <= 2 %
=================================== ========== ============ ========== ============ =========

Every row holds at every crossing. The thinnest margins are the shortest
clock gap at fast_cold_large_caps (0.33 ns against 0.3 ns), the longest
gap with slow transistors and small capacitors (0.93 ns against 1.0 ns)
and the OTA1 gain at sf_hot_low (59.6 dB), where the first OTA1 gave
52.9 dB. OTA2, which was not resized, gives 47.2 dB at sf_hot_low, the
lowest of its figures; its budget asks 40 dB and no row holds it. The
OTA1 common-mode loop gain is 21.8 dB or more at every crossing, where the
first OTA1 gave 4.6 dB at fast_hot_low. The DC runs at 0.25 now agree with
the input at every crossing; the first drawing left one decision in 128
in the wide mode (0.78 %), which the offset bench traced to its layout.

The table of the run before (``make crossings JOBS=3`` at 10:09 on
2026-12-21, the first OTA1 and the first drawing, four corners) is
replaced by the one above; its figures are in the history of this file.

An earlier ``make crossings`` (started 00:38 on 2026-12-21, with Magic's
netlist of integrator1, finger by finger) was stopped before its verdict;
its agreement run in the wide mode at fast_cold_large_caps had stopped in
ngspice with "timestep too small" at 1.77 us, before the repairs in the
design notes (Modulator runs stopped with "timestep too small"). In the
run above it completed.

Not run at the crossings: the comparator offset over mismatch samples
(``make offset`` covers the four locked corners).
