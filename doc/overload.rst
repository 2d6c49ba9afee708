Overload and idle tones
=======================

A second-order loop with a three-level quantizer stays stable up to about
full scale, and above it the integrators run to their rails. The bench
``overload`` drives 1.2 of full scale into the transistor-level modulator
for 32 cycles from reset, then zero through the same 50 ohm source, and
``inis_dual/overload_post.py`` reads the integrator outputs with every
decision, as the states that the decision was made from. The modulator
has recovered once x1 and x2 stay, to the end of the 48-cycle record after
the overload, within the largest swing that a -1 dBFS tone gives them in
the ideal loop (0.552 and 0.948 of Vref, that is 0.276 V and 0.474 V
differential). ``recover_cycles`` counts the decisions from the end of the
overload to that point, and ``mean_code`` is the mean of the 16 decisions
after it. The project's rows hold recover_cycles to 16 or fewer and the
mean code within 1/16 of zero, in the wide and the wider mode at every
corner.

The loop recovers by itself. After the overload x1 swings through the
rails once or twice while the quantizer sits at full scale, and then the
zero-input pattern (0, -1, +1, 0 and its kin) takes over. No overload
detector was added to ``dsm_digital``.

Figures from the fresh-clone CI run of commit b88385c (2026-12-22 17:02
to 17:59 UTC, integrator1 extracted, other blocks schematic), with those of
the run of commit cc75897, before the clock drivers were doubled, in
brackets:

========== ================= ================= ================== ==================
Corner     Recovery, wide    Recovery, wider   Mean code, wide    Mean code, wider
========== ================= ================= ================== ==================
tt         10 (10)           14 (14)           0 (0)              +0.0625 (+0.0625)
slow_hot   13 (13)           8 (9)             0 (+0.0625)        0 (0)
slow_cold  9 (15)            16 (9)            -0.0625 (0)        0 (-0.0625)
fast_cold  15 (15)           16 (15)           0 (0)              0 (0)
========== ================= ================= ================== ==================

The wider mode now takes 16 cycles at slow_cold and fast_cold, at the
row's bound, and the slow_cold figures moved by 6 and 7 cycles between the
two runs: the count ends at the first cycle after which both integrators
stay inside the -1 dBFS swing, so one excursion more or less after the
overload moves it by several cycles. The row holds with no margin there.

Idle tones
----------

``make idle`` runs the bench ``idle``: 1024 decisions from reset at zero
input and at +0.45 of full scale at fast_cold, where the design review saw
one 16-cycle code pattern repeat eight times at +0.45.
``inis_dual/idle_post.py`` prints the mean code over the last 960
decisions, its error against the input, the shortest exact repeat of the
code pattern over the second half of the record (0 when none up to 128),
and the largest in-band tone for OSR 16 and OSR 64 against a full-scale
sine. The first run of the target (started 2026-12-22 01:43 beside a CI
run, under a time limit of its own) was stopped by that limit before its
two runs ended. The second (``make idle`` on commit 7910290, started
06:00 on 2026-12-22 beside other runs, integrator1 extracted and merged,
the other blocks schematic, rshunt = 1e12) gave:

=========== ========= ========== ========== ========================== ==========================
DC input    Mean code Error      Exact      Largest tone, OSR 16 band  Largest tone, OSR 64 band
                      (% of FS)  repeat
=========== ========= ========== ========== ========================== ==========================
0           0         0          none       -67.8 dBFS                 -72.7 dBFS
+0.45       +0.44896  -0.104     none       -60.0 dBFS                 -63.7 dBFS
=========== ========= ========== ========== ========================== ==========================

Both runs are at the wide mode's 32 MHz clock; the OSR 64 column applies
the narrow band's share of the clock (1/128) to the same record, not a
run at 12.8 MHz. At zero input the code is 0 for the first 686
decisions, then comes in +1/-1 pairs at intervals that shorten from 20
to 11 decisions, 34 of each sign, so the mean is exactly 0; the largest
in-band bin is at 0.030 of the clock, near the band edge (0.031). At +0.45
no pattern repeats exactly over the second half (none up to 128
decisions; the closest, at 49 decisions, differs in 42 % of places), so
the 16-cycle pattern that the design review saw repeat eight times does
not recur in 960 decisions here. The cause of the zero-input pairs was not
traced further. Each run took about 5,200 to 5,500 s of ngspice analysis
time beside other runs; the target is outside CI for that reason.

