Switch settling at 64 MHz
=========================

In the wider mode a clock phase lasts about 6.9 ns at slow_cold, so a switch
whose RC time constant stays under 1.5 ns (4.6 time constants) leaves less
than 1 % of its step. The switches below were checked against that rule at
their worst on-resistance. R is the largest on-resistance over the voltages
the switch passes (ss, 1.08 V, -40 C), from a DC sweep of single devices in
plain ngspice (2026-12-21). A transmission gate of W/2W peaks near 0.54 V at
122 kohm um, an NMOS alone reads 3.0 kohm um at 0.29 V and a PMOS alone
6.6 kohm um at 0.79 V. C is the capacitor the switch charges, with an
estimate of the switch junctions where they count.

====================================== ============ ========== ========= ======== ==========
Switch                                 Device       R          C         tau      Left after
                                                                                  6.9 ns
====================================== ============ ========== ========= ======== ==========
integrator2, x1 onto Cs2 (phi1)        TG 32/64 um  3.8 kohm   0.33 pF   1.25 ns  0.41 %
integrator2, bottom-plate short (phi2) TG 16/32 um  7.7 kohm   0.17 pF   1.31 ns  0.51 %
integrator2, top plates and sums       NMOS 4 um    0.76 kohm  0.33 pF   0.25 ns  < 0.01 %
integrator1, Cg onto x2 (phi1)         TG 8/16 um   15 kohm    85 fF     1.30 ns  0.50 %
integrator1, Cg short (phi2)           TG 8/16 um   15 kohm    45 fF     0.69 ns  < 0.01 %
integrator1, Cg to the top plates      NMOS 2 um    1.5 kohm   64 fF     0.10 ns  < 0.01 %
integrator1, top plates and sums       NMOS 20 um   150 ohm    1.5 pF    0.23 ns  < 0.01 %
integrator1, DAC to vrefp              PMOS 20 um   0.33 kohm  0.75 pF   0.25 ns  < 0.01 %
integrator1, DAC to vrefn              NMOS 12 um   0.25 kohm  0.75 pF   0.19 ns  < 0.01 %
integrator1, input (bootstrapped)      NMOS 5 um    0.33 kohm  0.75 pF   0.25 ns  < 0.01 %
OTA1 CMFB, gate pair and bias side     TG 8/16 um   19 kohm    54 fF     1.02 ns  0.11 %
                                       and 4 um
OTA2 CMFB, gate pair and bias side     TG 4/8 um    38 kohm    38 fF     1.43 ns  0.80 %
                                       and 2 um
====================================== ============ ========== ========= ======== ==========

At 32 MHz the integrator2 switches had 2.54 ns and about 2.6 ns, the Cg
path 2 ns and the OTA1 CMFB about 2 ns, which left 3 to 6.6 % in a 64 MHz
phase. They were doubled. The integrator1 top-plate, summing and DAC
switches were doubled as well, with their drivers, because the charge of
Cs1 passes through two of them in series at the start of every phi2. The
CMFB figures only slow the common-mode loop and never reach the signal.

The bootstrap capacitors recharge through 1 um devices. At slow_cold in
the wider mode the boot capacitor of half A is back within 1 mV of vdd
3 ns after phi1 falls, and it starts every phi1 at 1.082 V, so the
switch gate sits 0.97 V above the input (schematic, settling deck at
slow_cold, plain ngspice, 2026-12-22).
