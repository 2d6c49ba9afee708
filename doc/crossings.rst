Crossings
=========

The locked corners put slow transistors with a low supply and wcs
passives, and fast transistors with a high supply and bcs passives. The
specification's ranges allow other combinations, and we run each block's
shortest bench once at those, outside CI. ``make crossings`` runs
``crossings/crossings.toml``, a configuration of the project's own with
the corners below, the same benches as ``signoff/inis_dual.toml`` (with
integrator1 extracted) and rows that repeat the limits of the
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
