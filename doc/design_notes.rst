Design notes
============

Each entry is a failure met while building the first transistor-level cut,
with its cause and the fix that is in the netlists now. Figures come from
plain ngspice runs of block decks unless a signoff bench is named.

OTA1 and OTA2
-------------

Plain folded cascode short of gain
   A plain folded cascode gave only 40 to 49 dB, because the lv NMOS
   intrinsic gain is 20 to 34 even at L = 1 um and the fold node carries
   about 530 uA. The NMOS cascodes are now gain-boosted, each by one PMOS
   whose source sits on the tail node.

Booster gain of 3 to 5
   The first boosters had their bulk on the tail, L = 0.3 um and a high
   current density, which left them near the edge of saturation. They now
   use L = 1 um, bulk at vdd and a low density, for a gain of 10 to 12.

PMOS current sources in triode at slow_hot
   vbpc came from a single weak diode and sat only 0.26 V below the source
   gate. It now comes from a two-device stack, a weak top device over a
   diode at the cascode density.

Mirror ratios off by 30 to 45 %
   The narrow-width effect made 2 um bias fingers carry a different density
   from the 9 um OTA fingers. bias_gen now uses the OTA finger width.

Reference mirror legs at other drain voltages
   The legs sit 0.15 to 0.45 V above the diode, so the unit current moves
   with the corner (12.2 uA at tt, 10.5 uA at slow_cold). The unit counts
   are sized for slew at slow_cold. A cascoded mirror was not used, because
   the 1 Mohm shunt of the IREF source penalises a higher iref node.

OTA1 gain of 55.5 dB at slow_hot
   The fold node fell below the sink's saturation voltage. The booster
   width went from 8 to 10 um, which gives 56.9 dB there and costs swing at
   fast_cold (about -0.1 V a side from the fold node at 0.43 V).

OTA2 phase margin of 47 degrees at slow_cold
   The bottom-plate short of integrator2 (about 15 kohm there) adds a lead
   to the feedback factor and pushed the crossover to 435 MHz. The OTA2
   cascodes were shortened and its input gm cut to about 0.6 mS, which gives
   91.7 degrees.

OTA loop benches flattered by leakage
   The held-phase benches tied the summing nodes to vrefn through 1 Gohm.
   Gate leakage lifted them to 0.43 V at tt (vrefn is 0.35 V), which raised
   the tail and fold nodes and read OTA1 0.9 dB high at tt and 1.3 dB high
   at slow_hot. In the running modulator every Cs1 dump pulls the summing
   common mode back to vrefn. The benches now hold the summing nodes of the
   OTA under test with a DC servo through 1 MH, which also sets the output
   to mid swing or to either end (parameter swing).

OTA1 gain of 55.4 dB at slow_hot
   With the summing nodes at vrefn the fold node sat at 0.17 V at slow_hot,
   below the 0.20 V that the sinks need, so the fold node resistance was
   low and mid-swing gain fell to 55.4 dB. Rebiasing vbpc alone could not
   lift it past 55.4 dB. The booster width went from 10 to 20 um, which
   lowers its Vsg and gives 58.1 dB. The wider booster settles more
   slowly, and int1_settling at slow_hot went from 0.006 to 0.12 %, still
   far inside 0.5 %. The same change in OTA2 left its loop
   with 16 degrees of phase margin at slow_cold (a resonance near 600 MHz),
   so OTA2 keeps its 10 um boosters.

vbpc ignored the mode pin
   The vbpc leg ran at the wide-mode current in both modes. In the narrow
   mode the cascode diode then sat at 2.5 times the OTA cascode density and
   vbpc was too low, so the PMOS cascodes left saturation first and OTA1
   gave 55.2 dB at the ends of its swing at slow_hot. The leg now has a
   fixed and a switched part like the vbp legs, with the diode and the top
   device scaled to the wide-mode current. The narrow ends give 61.9 dB.

Wide-mode gain at the ends of the swing at slow_hot
   At 1.08 V and 125 C an output at vcm + 0.125 V leaves 0.40 V for the
   PMOS source and cascode, whose saturation voltages add to 0.39 V at the
   wide-mode current. One of the two is always at the edge of saturation,
   and OTA1 gives 51.7 dB at the ends against 58.1 dB at mid swing. A
   smaller drop across the sources raises the ends (53.4 dB) but lowers the
   mid-swing figure below 58 dB, so the mid-swing figure was kept.

OTA1 boosters in triode at sf_hot
   Each booster's drain-source voltage is its own Vsg less the NMOS
   cascode's Vgs. With slow NMOS and fast PMOS at 1.08 V and 125 C that
   left 0.13 V against a 0.19 V saturation voltage, and OTA1 fell to
   52.9 dB. The NMOS cascodes are now 300 um wide, so they run in weak
   inversion with a low Vgs, and each booster runs at twice its former
   current. The booster now has 0.24 V against 0.21 V, and OTA1 gives
   59.6 dB at mid swing there (schematic, ota1_loop on
   ``signoff/integrator1.toml``, sf_hot, 2026-12-21).

CMFB loop gain of 5 to 9 dB
   The booster sources sat on the input tail. The tail follows the summing
   nodes, and the summing nodes follow the output common mode through Ci1,
   so the boosters closed a second common-mode loop through the NMOS
   cascodes. That loop set the output common mode by device ratios and
   left the CMFB 5.4 to 8.5 dB of loop gain. The booster sources now sit on
   a node of their own (bsrc), a PMOS diode fed from six bias units, and
   three quarters of the fold current is under CMFB control. The CMFB loop
   gain is now 22 to 25 dB at all five corners of integrator1 (schematic,
   ota1_loop, 2026-12-21).

Fold sinks in triode after the input pair doubled
   The wider input pair has a smaller Vsg, so the tail dropped and the
   fold nodes that hung from it dropped too, to 0.165 V at sf_hot against
   the sinks' 0.2 V. On the diode node the fold level is the diode's Vsg
   less the booster's, 0.26 V at sf_hot. Raising the fold node also raises
   the cascode's threshold through the body effect, so the diode is sized
   to keep the fold node as low as the sinks allow.

Slow settling tail from the boosters
   With 400 um cascodes and the boosters still at their first current, each
   booster's bandwidth fell to about 20 MHz. That left a doublet with a 5 ns
   tail, and int1_settling rose to 1.1 % at slow_hot. The boosters got two
   bias units each on their loads and the cascodes went back to 300 um. The
   error is now 0.027 % at slow_hot and 0.006 % at sf_hot (schematic,
   settling, 2026-12-21).

OTA1 at twice the bias current
   The input pair was doubled to 320 um, so at twice the current its gm/ID
   stays near 13 and the GBW at beta (0.59 with the larger input
   capacitance) reaches 508 to 989 MHz against the 393 MHz that the 64 MHz
   budget asks (schematic, ota1_loop with ``iref_scale = 2``, five
   corners). With the first third level of bias_gen (five more legs on vbp
   and on vbpc) the gain missed 55 dB at slow_hot (51.8 dB) and sf_hot
   (50.5 dB) because the PMOS cascodes were in triode (extracted,
   ``signoff/integrator1.toml``, ota1_loop, wider = 1, 2026-12-21).

   xpctop runs in triode, so the drop across it grows with the current,
   while the saturation voltages of the OTA source and cascode grow only
   with its square root. vbpc came out at 0.19 V against about 0.25 V
   that a balanced split needs at sf_hot. The wider mode now adds one leg
   to vbpc (five to vbp), which gave 53.2 and 52.2 dB. The 150 um cascodes
   still needed 0.26 V at 3.7 uA/um, so together with the source they left
   no margin at 1.08 V. They are now 300 um, and the vbpc diode is 17.5 um
   so that it keeps their density and vbpc follows their lower Vsg in
   every mode. The extracted gain in the wider mode is now 55.4 dB at
   sf_hot and 56.9 dB at slow_hot (table in the OTA gain notes).

   Wider or longer boosters were tried for sf_hot, where the booster is
   still 15 mV into triode. At 40 um its lower Vsg lifted the fold nodes
   and squeezed the NMOS cascodes (49.8 dB). At L = 2 um the fold nodes
   fell below the sinks, and with a longer xbdio to lift them again the
   gain reached 55.7 dB but the booster gm fell by a quarter, which the
   64 MHz settling cannot afford. Both were dropped.

   The wider mode keeps exactly twice the wide-mode IREF. At 2.4 times
   (seven legs) the settling error at slow_hot fell from 0.90 to 0.63 %
   (extracted, settling, before the CMFB switch resize), but the gain at
   sf_hot fell to 53.0 dB (schematic). integrator1 takes 1.95 times its
   wide-mode power at twice IREF (power_blocks, tt), and at 2.4 times it
   would come to about 2.3 times (estimate), past the 2.24 times that the
   wider mode allows it.

Narrow-mode gain after the cascode resize
   With the 300 um cascodes and the 17.5 um vbpc diode, the narrow mode
   leaves 170 mV of margin on the cascodes and only 41 mV on the sources at
   sf_hot, so vbpc sits about 65 mV high there. OTA1 gives 60.1 dB at tt
   and 55.8 dB at sf_hot in the narrow mode at mid swing (extracted,
   ota1_loop, narrow = 1, 2026-12-21), where the OTA gain notes give
   66.6 dB at tt for the first OTA1 (schematic, 2026-12-20). No
   row is taken on the narrow gain, and the model takes it from its own
   block runs. A narrow-mode vbpc leg of its own would restore it.

CMFB switches too slow
   1/2 um gate pairs measured about 160 kohm at 0.54 V at slow_cold. They are
   now 4/8 um pairs (18 kohm) with 2 um NMOS on the bias side (7 kohm at
   0.45 V). In OTA1 that was about 2 ns on the 54 fF switched capacitor,
   too slow for a 64 MHz phase, so OTA1 now has 8/16 um pairs with 4 um on
   the bias side (1.0 ns). OTA2 keeps its switches (1.4 ns on 38 fF).

False 12 kHz crossover in the OTA2 loop bench
   The 1 kH inductor that sets the CMFB node's operating point still loaded
   it at low frequency. It is now 1 MH.

Integrators and switches
------------------------

Summing-node short failed at slow_cold start-up
   The summing-node common mode is not defined at the operating point and
   started at 0.62 to 0.72 V, where an NMOS short between the two summing
   nodes does not conduct, so x1 was not cleared. During reset each summing
   node is now tied to vrefn, which also keeps the OTA input common mode
   low. The outputs keep their differential short.

Reset left 0.1 V on x1 at slow_cold
   The 5/10 um output transmission gate measured about 25 kohm near 0.55 V,
   and OTA1 amplified the drop that each Cs1 dump put across the summing
   ties. The ties are now 20 um (160 ohm) and the output gate 20/40 um
   (6.2 kohm worst). About 20 mV differential is left at release.

Switches sized for 32 MHz phases
   At 64 MHz a phase is about 6.9 ns at slow_cold. The integrator2
   sampling switch (2.54 ns), its bottom-plate short (about 2.6 ns) and the
   integrator1 Cg path (2 ns) left 3 to 6.6 % where 1 % is the rule. Each
   was doubled, and every switch now has its worst on-resistance and time
   constant beside it in the netlist. "Switch settling at 64 MHz" gives the
   table.

DAC switches closed together in reset
   With reset held and the clock stopped low, the dsm_core testbench drew
   1087 uA from VREFP into VREFN, and 0.001 uA with the clock stopped high
   (reset_current, tt). With the clock low there is no phi1e, and the
   quantizer's decision latches can hold da_p and da_n (and db_p and db_n)
   high together, so the DAC drivers closed the vrefp and the vrefn switch
   of one bottom plate. Every DAC NAND now takes rst_b as a third input,
   with a 12 um NMOS at the bottom of the stack and a 1 um pull-up, so no
   DAC switch closes in reset. The stack devices were doubled with the
   switches, and the decision reaches the vrefp switch gate in 77 ps and
   the vrefn switch gate in 143 ps, against 82 and 157 ps before (ss,
   1.08 V, -40 C, driver schematic with 5 fF of wire and a 50 ps decision
   edge, plain ngspice, 2026-12-21).

Settling bench read the common-mode start-up
   The operating point of the settling testbench leaves both OTA outputs
   near vdd, and the switched-capacitor CMFB brings them down in about 16
   cycles at slow_cold. With 10 reset cycles the wider-mode step started
   with the outputs 0.3 V high and the OTA1 PMOS side in triode, and read
   2.9 % at slow_cold. A .nodeset on the outputs did not change the
   operating point. The deck now holds reset for 24 cycles in the wider
   mode, and the same extracted netlist reads 0.58 % (hand runs of the
   settling deck, slow_cold, 2026-12-21, before the OTA1 CMFB switches were
   doubled). The wide mode keeps 10 cycles,
   because its step at 0.4 Ts is far inside the limit either way.

First-integrator settling at 64 MHz (still open)
   int1_settling_wider misses 0.5 % at three corners: 0.084 % at tt,
   0.94 % at slow_hot, 0.51 % at slow_cold, 0.015 % at fast_cold and
   0.77 % at sf_hot (extracted, ``signoff run signoff/integrator1.toml``,
   2026-12-22). With the same
   extracted netlist and references of 0.1 ohm in place of 50 ohm, the
   error at slow_hot falls from 0.94 to 0.40 % (hand runs, 2026-12-21).
   The DAC charge drops vrefp by about 30 mV and lifts vrefn by as much,
   and they recover with about 1.3 ns, so a few mV are still left on the
   bottom plates at 0.4 Ts. A further 6 pF between vrefp and vrefn made it
   worse (1.33 %), because it lengthens the recovery through the 50 ohm
   sources. The reference is disturbed twice: once by the DAC charge and
   again while OTA1 slews, because the summing nodes then swing by up to
   250 mV apart and move the Cs1 top plates against the DAC-held bottom
   plates. A faster OTA1 shortens both. 2.4 times IREF gave 0.63 % at
   slow_hot and 0.59 % at sf_hot (extracted, settling), with the costs
   given under "OTA1 at twice the bias current". The DAC cannot connect in
   the non-overlap gap instead of at phi2, because the Cs1 top plates then
   float and would be pushed 0.5 V below vrefn, past the junctions of the
   top-plate switches.

Clock generator
---------------

Non-overlap gap too small
   The first cut gave 0.32 ns at tt and 0.22 ns at fast_cold, because its
   feedback stages were too fast. The feedback inverters now use L = 0.3 um
   and the drivers were resized, which gives 0.35 to 0.84 ns over the four
   corners.

Gap of 1.6 ns with integrator1 extracted
   The gap had been set on clock_gen alone with estimated loads. In the
   running modulator with integrator1 extracted, phi1 carries 150 fF and
   phi1b 125 fF of wiring inside integrator1 alone, and the inv2 and inv4
   drivers stretched the gap from the fall of phi2 to the rise of phi1 to
   1.6 ns at tt (1.0 ns on the schematic), against the 1.0 ns bound. The
   phase drivers are now inv8 to inv16, the gates nand2 and the late
   inverters L = 0.2 um, which gives 0.33 to 0.93 ns over the four corners
   (bench clock_gap, 2026-12-20). The new rows clock_gap_min and
   clock_gap_max hold it there.

Comparator and quantizer
------------------------

Latch NMOS dominated the offset
   At 2/0.13 um it gave 3.8 of the 4.2 mV offset sigma, because the input
   stage gain is only about 2.8 with Vgs fixed by vcm. It was enlarged to
   3/0.5 um, which only partly helps.

Plate switches opened before the decision
   With the feedforward bottom plates sampled on phi1, their switches opened
   about 0.2 ns after the strobe, before the comparators resolved, and
   their charge injection went straight into the floating sums. The plates
   now follow u, x1 and x2 until phi2 rises.

Glitches on the decision lines
   With a weak latch PMOS both latch nodes sagged to mid-supply and both
   return-to-zero lines glitched, which would briefly connect both DAC
   sides. The latch PMOS is now 4/0.2 um and the output inverters switch
   below mid-supply.

Floating comparator tail
   In reset the tail floated, so the pair followed the higher input, its gate
   capacitance on the floating sum depended on the sign of the input, and
   the sum common mode pumped above vdd over successive cycles. A tail
   pull-up PMOS fixes it at about 0.15 ns of delay.

Strobe kick on the floating sums
   When the strobe rose, the input pair's channels formed and pulled the
   floating sums down by 0.1 to 0.8 V in common mode. That transient
   returned through bottom-plate switches whose on-resistance depends on
   the signal and left a 5 to 10 mV differential error in the decision
   window, so 4 of 8 static test decisions at tt were wrong. Each sum now
   drives an always-on preamplifier (NMOS pair 40/1 um, diode loads with a
   cross-coupled half) and the StrongARM sits behind it, so the sums see a
   constant gate load and the latch kicks the preamplifier outputs. Every
   threshold now lies within 0.03 of Vref of its ideal value for eight
   mixes of u, x1 and x2 at tt and slow_cold, and the StrongARM input pair
   shrank to 8/0.4 um.

NMOS resets near vcm were off at slow_cold
   The p-to-n shorts on the feedforward bottom plates and on Cth did not
   conduct near vcm at 1.08 V and -40 C. The plates floated up to 0.2 V
   apart, each sum carried the previous cycle's plate levels, and the
   decisions were not even monotonic in y. Every plate and both sums are
   now reset to vrefp through PMOS switches. One Cth plate of each pair
   stays on vrefn and the other steps from vrefn to vrefp.

Preamplifier switched off by a vrefn reset
   A first reset of the sums to vrefn turned the NMOS preamplifier off, and
   its turn-on in phi1 left a mix-dependent error of about 5 mV. The vrefp
   reset keeps it on in both phases.

Feedforward weights off by 1 %
   Sizes chosen with a large fringe term gave C1/Cu = 4.035 and C2/Cu =
   3.37, a threshold error of 0.03 at x2 = 0.81. Sizing by area alone then
   overshot the other way, because the kit's cap_cmim adds 40 aF per um of
   perimeter (its model's CJSW): the charge bench cap_ratio measured C1/Cu =
   3.963, C2/Cu = 3.307 and Cth/Cu = 0.504 at tt. The sizes now count both
   terms and give 4.000, 3.333 and 0.500 (bench cap_ratio, tt, 2026-12-20).

Comparator delay bench voided by a failed measure
   At 0.1 mV the decision may go either way, and the measure on the line
   that stays low failed. The delay is now taken on the sum of the two
   return-to-zero lines, which are both low until the latch resolves.

Preamplifier current followed vcm
   The preamplifier tails took their gate from vcm, so their current ran
   from 8 uA at slow_cold to 39 uA at fast_cold and ignored the mode pin.
   At slow_hot about 3 % of one decision was still on the preamplifier
   outputs at the next strobe. Each tail is now four vbn bias units, so it
   follows IREF and the mode pin like every other current in the
   modulator.

Latch reset charge on the coupling capacitors
   With the preamplifier offset stored on series capacitors (see the offset
   entry below), the StrongARM was first reset at the start of phi1, after
   the storage ties had opened. The reset pulled the floating comparator
   inputs up to 1.46 V, above vdd, and left a differential step of about
   4 mV that depended on the previous decision. The StrongARMs are now
   reset inside the storage window, on a late copy of phi2e, and the
   decision lines are held through phi2 by NOR latches that phi1e clears.

Decision cut short by the comparator reset
   The first clock for the StrongARMs was a NOR of phi1e and phi2e, which
   left them only the non-overlap gap to decide. At 0.1 mV on the sum
   neither line rose at slow_cold. The reset now waits for a late phase,
   a small vbn current discharging a capacitor from the rise of phi2e,
   which gives the StrongARMs 2.2 ns (fast_cold) to 4.1 ns (slow_cold)
   from the strobe (bench comparator_delay, schematic, 2026-12-20). The
   slowest decision at 0.1 mV is 1.13 ns at slow_hot. Because the delay comes from vbn it grows by 2.5 times
   in the narrow mode, as the clock period does.

Offset stored at one common mode and used at another
   With every feedforward plate reset to vrefp, the sums fell by about
   0.2 V in phi1. The preamplifier stored its offset with its input pair
   near triode (0.06 V across it at tt for one sizing) and used it in
   saturation, so the stored value was not the offset at the decision
   (4.7 mV at the sum in one mismatch sample). The x1 plates are now reset
   to vrefn through NMOS switches. C1 nearly equals Cu + C2, so the plate
   steps cancel in common mode and the sums stay within about 10 mV of
   vrefp in both phases. The preamplifier loads are short and wide for a
   low source-gate voltage, which keeps the input pair saturated with its
   gates at vrefp (at least 0.18 V across it at every corner).

Comparator offset above 0.028 of Vref at slow_hot
   The first cut had an offset sigma of 0.035 of Vref at y at tt, against
   0.028, and the preamplifier gate load brought the sum gain down to about
   33 mV per unit of y. The bench comparator_offset finds both thresholds
   by bisection over 9 short transients (one mismatch sample in about 30 s
   of CPU), and the rows comparator_a_offset_sigma and
   comparator_b_offset_sigma take sigma over 30 fixed seeds (``make
   offset``). Three attempts were made, all with the preamplifier biased
   from vbn. Figures are sigma and mean of the offset in units of Vref at
   y, from the schematic, bench comparator_offset on 2026-12-20.

   ======= ================================================ ========= ================ ================
   Attempt Change                                           Corner    A sigma (mean)   B sigma (mean)
   ======= ================================================ ========= ================ ================
   1       preamplifier offset stored on 96 fF series       tt        0.034 (+0.008)   0.021 (-0.001)
           capacitors, 8/0.5 um input pair, 24 uA tail
   2       preamplifier gain raised from about 5 to 10      tt        0.043 (+0.011)   0.046 (+0.002)
           (16/0.5 um pair, 48 uA, cross pair at 0.8)
   3       x1 plates reset to vrefn, short wide loads,      tt        0.027 (-0.003)   0.025 (-0.006)
           48 uA, StrongARM reset on a late phase           slow_hot  0.053 (-0.010)   0.049 (-0.010)
                                                            slow_cold 0.027 (-0.002)   0.026 (-0.004)
                                                            fast_cold 0.035 (-0.000)   0.033 (-0.010)
   4       50 fF on each preamplifier output, six vbn       tt        0.019 (+0.001)   0.017 (+0.002)
           units, 12/0.5 um pair, cross pair at 0.97,       slow_hot  0.026 (+0.000)   0.025 (+0.008)
           StrongARM pair 10/0.4 um, latch 4/0.5 and        slow_cold 0.013 (-0.000)   0.013 (+0.008)
           6/0.2 um, guard and hints in the deck            fast_cold 0.018 (+0.002)   0.016 (-0.001)
   ======= ================================================ ========= ================ ================

   Attempts 1 and 2 clocked the StrongARM with the NOR of phi1e and phi2e,
   and in attempt 2 only 28 of the 30 samples gave a value. In attempt 3,
   4 of the 30 fast_cold samples stopped with "timestep too small" at node
   vrefp, each at the comparator reset about 2.2 ns after a strobe, so the
   fast_cold figures are over the other 26 and signoff reports that row as
   not measured there. The tt and slow_hot runs of attempt 3 and the first
   26 slow_cold samples used a reset-window inverter of twice the final
   width (see the timestep entry below). The sum gain rose from 33 to 49 mV
   per unit of y at tt in attempt 3 (50 mV at slow_hot, 48 mV at
   fast_cold). Attempt 2 failed
   because the offset was stored in triode (see the entry on the common
   mode above). In attempt 3 the offset is met at tt and slow_cold and
   missed at fast_cold by a factor of 1.25 and at slow_hot by 1.9, where
   the preamplifier gain to the StrongARM input falls from about 5.3 to
   4.0 and the StrongARM runs with its inputs at vrefp. The next steps are
   a second gain stage inside the storage loop and a lower common mode at
   the StrongARM input. Without mismatch, the thresholds at tt lie within
   0.0064 of their ideal values for five mixes (x1 = +/-0.1, x2 = +/-0.12
   and zero).

   The offsets were measured again on 2026-12-21 after the clock drivers
   and feedforward capacitors were resized and two inverters were added to
   the late comparator phase (``signoff sim signoff/inis_dual.toml
   comparator_offset --samples 30``, the command of ``make offset``,
   schematic). slow_hot gave 0.034 (-0.001) for A and 0.044 (-0.005) for
   B over all 30 samples, still above the budget. slow_cold gave 0.021
   (-0.001) and 0.027 (+0.005) over 27 samples and fast_cold 0.019 (-0.002)
   and 0.023 (-0.003) over 29, within it. The other four runs (three at
   slow_cold, one at fast_cold) stopped with "timestep too small". The
   offset deck keeps its 0.5 ns maximum step, and the late-phase
   repair of the modulator decks was not tried on it. The CI run of the
   same day gave 0.022 (A) and 0.028 (B, 0.0278) at tt over 30 samples.

   Attempt 4 followed the stored offset that the strobe kick undid and the
   move to 64 MHz (the entries below). Its figures come from the same
   command on 2026-12-21 and 2026-12-22, and all 30 runs completed at every
   corner. slow_hot ran before the operating-point hints were added to the
   deck, and all 30 of its operating points converged without them. The
   budget is met at the four corners in the wide mode. In the wider mode
   slow_hot gives 0.032 (-0.000) for A and 0.030 (+0.015) for B (``--at
   wider=1``), where the gain to the StrongARM input falls to 4.5 and 11 %
   of the preamplifier offset stays uncancelled. An intermediate step with
   the cross pair at 0.93 and 4/0.2 um latch PMOS gave 0.029 and 0.029 at
   slow_hot in the wide mode.

Stored preamplifier offset lost at the strobe
   The preamplifier stores its output offset on the coupling capacitors,
   yet only about 70 % of it was cancelled. We measured this with a 5 mV
   source in series with one gate of each preamplifier input pair, in hand
   runs of the comparator_offset deck without mismatch (schematic,
   2026-12-21). At slow_hot it moved both thresholds by 0.030 of Vref,
   which is 1.5 mV at the sum where 5 mV would mean no cancellation at
   all. The storage itself was complete. With and without the source, the
   comparator inputs differed by less than 0.01 mV at the end of phi2e and
   by 0.6 mV at the strobe.

   The loss came during the decision. When the strobe rises, the StrongARM
   input pair turns on and its drains discharge, which pulls both
   comparator inputs down by 120 to 180 mV within 0.5 ns. The coupling
   capacitors pass most of that step to the preamplifier outputs (90 to
   110 mV in common mode). The preamplifier input pair, only 0.2 V from triode
   with its gates at vrefp, then loses about 30 % of its gain for the
   length of the decision. Its amplified offset no longer matches the one
   stored on the capacitors, and the difference goes straight into the
   decision. The signal loses the same fraction of its gain.

   A small NMOS on each comparator input with its source and drain on the
   strobe cancelled the channel charge, which arrives at the edge, but not
   the drain discharge, which comes 0.2 to 0.5 ns later, so it was not
   kept. The fix is a 50 fF capacitor from each preamplifier output to
   vss, which holds the outputs against the step. The preamplifier tail
   went from four to six vbn units, and the loads were widened, to keep
   the recovery time with the extra capacitance. The uncancelled part is
   now 7 % at slow_hot in the wide mode and 11 % in the wider mode, against
   30 % and 38 % before (same hand runs). The quantizer now draws 0.226 mW
   in the wide mode, 0.103 mW in the narrow mode and 0.422 mW in the
   wider mode at tt, against 0.159 and 0.072 mW before, and the whole
   modulator 2.234, 0.950 and 4.266 mW (bench power_blocks, integrator1
   extracted, the other blocks schematic, 2026-12-22).

Preamplifier gain against recovery at 64 MHz
   The preamplifier gain is set by its cross-coupled loads. With the cross
   pair at the full width of the diode, the output conductance alone sets
   the gain, and the stored gain (output offset over the 5 mV source at the
   end of phi2e) reached 8.6 to 14.6 over the four corners and three modes
   (12/0.5 um pair, 10/0.25 um loads, four vbn units, no output capacitor).
   That gain came with a slow differential recovery. With 10/0.25 um loads
   and the cross pair at 0.98 (and the strobe compensation above), the
   preamplifier took about 3.5 ns to recover from the previous decision,
   5 mV of it was still on its outputs when the offset storage ended, and
   the thresholds without mismatch moved to -0.014 (A) and +0.024 (B) of
   Vref at slow_hot in the wide mode.
   The window at 64 MHz is half as long.

   The preamplifier now has a 12/0.5 um pair, 9/0.15 um diode loads and a
   cross pair at 0.97 of the diode. Its stored gain at slow_hot is 6.4 in
   the wide mode and 5.8 in the wider mode, against 5.0 and 4.3 before.
   The gain at the strobe from the sum to the StrongARM input, taken
   between the 1 mV and 0.1 mV cases of comparator_delay, is given in the
   table of the late-phase entry below. A gain of 8 was not reached at
   slow_hot. Without mismatch the thresholds at slow_hot lie at -0.004 (A)
   and +0.008 (B) of Vref in the wide mode and -0.006 and +0.016 in the
   wider mode, where comparator B decides one cycle after a level 1.0
   above its threshold. Even at 0.97 the loop gain of the cross pair stays
   well below one under mismatch, because the output conductance is about
   a sixth of the diode's (estimate from the gains at full width).

Quantizer switches at 64 MHz
   At slow_cold a 64 MHz phase lasts about 6.9 ns, so a switch must have a
   time constant of 1.5 ns or less to settle to 1 %. The x2 plates (2.3 ns),
   the x1 plates (1.9 ns), the u plates (1.8 ns) and the auto-zero ties of
   the comparator inputs (1.5 ns, which must also settle the StrongARM reset
   late in the window) missed it. The figures are ss, 1.08 V, -40 C, scaled
   from the 6 kohm of a 10/10 um transmission gate.

   ============================ ========== ========== =========== ===========
   Switch                       Old size   New size   Worst R     Tau
   ============================ ========== ========== =========== ===========
   u plates (tg)                3/3 um     4/4 um     15 kohm     1.35 ns
   x1 plates (tg)               8/8 um     11/11 um   5.5 kohm    1.4 ns
   x2 plates (tg)               6/6 um     10/10 um   6 kohm      1.4 ns
   comparator input ties (pmos) 1 um       2 um       5 kohm      0.75 ns
   ============================ ========== ========== =========== ===========

   The bottom-plate resets (0.3 to 0.6 ns), the sum resets (0.9 ns) and the
   threshold switches (under 0.1 ns) already met the rule and were kept.

Late comparator phase at 64 MHz
   The late phase is timed by a vbn current, so it shortens with the wider
   mode's current. Bench comparator_delay now runs the narrow mode at its
   own 12.8 MHz clock and prints the time from the clock's falling edge to
   the end of the late phase (late_edge_ns). Figures below are from the
   schematic (``signoff sim signoff/inis_dual.toml comparator_delay
   --corner tt,slow_hot,slow_cold,fast_cold --at wider=1``, and with
   narrow=1 and narrow=0, 2026-12-22). The wider rows come from the run
   after the bench was set to read the first strobe after the large input
   in every mode.

   ======= ========= ====== ====== ======= ========= ======= ======= ======= ======
   Mode    Corner    1 mV   0.1 mV Window  Late edge Preamp  Latch   Shift   Tail
                     (ns)   (ns)   (ns)    (ns)      gain    gain    (mV)    (uA)
   ======= ========= ====== ====== ======= ========= ======= ======= ======= ======
   wide    tt        0.50   0.61   2.43    2.49      8.3     6.9     0.23    79    
   wide    slow_hot  0.86   1.08   2.88    2.95      6.5     5.4     0.60    72    
   wide    slow_cold 0.77   0.98   3.64    3.72      8.7     7.3     0.48    65    
   wide    fast_cold 0.31   0.39   2.00    2.04      9.3     7.6     0.05    91    
   wider   tt        0.50   0.63   1.55    1.60      8.0     6.6     1.00    145   
   wider   slow_hot  0.89   1.09   1.91    1.98      5.4     4.5     1.87    132   
   wider   slow_cold 0.80   0.97   2.35    2.43      8.1     6.8     1.98    119   
   wider   fast_cold 0.31   0.39   1.24    1.29      9.0     7.4     0.31    166   
   narrow  tt        0.50   0.61   4.67    4.72      8.7     7.2     0.02    37    
   narrow  slow_hot  0.85   1.06   5.37    5.43      7.1     6.0     0.09    33    
   narrow  slow_cold 0.77   0.97   6.66    6.74      9.2     7.8     0.04    32    
   narrow  fast_cold 0.31   0.39   3.83    3.86      9.8     8.0     0.00    43    
   ======= ========= ====== ====== ======= ========= ======= ======= ======= ======

   The latest edge after the clock's fall is 2.43 ns in the wider mode,
   3.72 ns in the wide mode and 6.74 ns in the narrow mode, each at
   slow_cold, inside the time-step guard windows of the dsm_core decks
   (6, 7 and 11 ns). Every decision at 0.1 mV ends at least 0.8 ns before
   the StrongARM reset.

   The wider mode leaves the preamplifier too little time to recover from
   a large decision. One cycle after u = -1, 1.0 to 2.0 mV of it is still
   at the sum at tt, slow_hot and slow_cold (0.3 mV at fast_cold), against
   0.6 mV at most in the wide mode (0.18 mV there before this change, at
   slow_hot). The 1 mV decision after it is still
   right. Before this change the bench read the wider mode three cycles
   after the large input, where nothing was left, so the earlier wider
   figures hid this. It is open.

Offset runs stopped at the late phase and at the operating point
   The comparator offset deck now carries the time-step guard of the
   dsm_core decks over the late comparator phase. With it, one slow_cold
   sample still failed, this time at the operating point (gmin and source
   stepping both failed). Its preamplifier outputs were 35 and 45 mV apart
   at the operating point, an ordinary offset and not a latched state.
   Node hints on the sums, the comparator inputs and the preamplifier
   outputs let that sample complete, so the deck now carries them as
   .nodeset lines. A hint only sets where the operating-point iteration
   starts.

Offset bench scatter with the time step
   For the circuit of attempt 1, the nominal threshold of one comparator
   moved by up to 0.012 of Vref between maximum steps of 50 ps, 0.2 ns and
   0.5 ns with reltol = 1e-3, and by 0.005 with reltol = 1e-4 at twice the
   CPU time. The bench keeps the project's reltol and a 0.5 ns maximum
   step, so each sample can carry a numerical error of up to about 0.01,
   which adds about 6 % to a sigma of 0.028 if it is independent of the
   mismatch.

OTA1 boosters broke the latch-up rule
   The boosters widened to one 20 um finger put P+ diffusion more than
   20 um from an NWell tie (LU.a in the kit's DRC). They are now two 10 um
   fingers in the schematic and the layout. That costs gain at slow_hot:
   ota1_loop gives 56.8 dB at mid swing in the wide mode (fresh-clone CI
   run, 2026-12-21) against 58.1 dB with one finger.

Extracted integrator1 too slow for the modulator runs
   With integrator1's capacitance-only extraction (1,104 capacitors) in
   the modulator configuration, a 128-cycle agreement run took about
   1,650 s of CPU against 300 to 490 s before, and the 533-cycle sine run
   at tt did not finish within its 30-minute limit in a fresh-clone CI
   rehearsal on 2026-12-21 (the machine was shared with the crossing and
   mismatch runs, so part of the slowdown is contention). For one CI run
   the modulator configuration simulated integrator1 as its schematic,
   with the extracted wiring on its ports as grounded capacitors in
   dsm_core.

   Cause: Magic reports every drawn finger as a transistor of its own, so
   the extraction holds 412 transistors where the schematic has 117
   distinct devices (OTA1's tail alone is 48). On the idle machine the cost bench (16 cycles at tt) gave 6.87 s of
   CPU a cycle on Magic's netlist against 4.16 s on the schematic
   (``signoff sim ... cost --corner tt`` on scratch configurations,
   2026-12-21).

   Fix: ``make extracted`` takes Magic's netlist from ``signoff extract``
   and writes each group of parallel fingers (same model, gate, bulk,
   length, width and drain and source nets) as one kit device with m
   equal to the number of fingers, its junction areas and perimeters
   summed on their nets (inis_dual/fingers.py); every capacitor is kept.
   signoff/inis_dual.toml names that netlist as integrator1's
   ``extracted``, so signoff matches it against the schematic, and every
   modulator bench runs on it. The cost bench gives 3.84 s a cycle on it,
   with the same 1,104 capacitors, so the finger count was the cost.
   ota1_loop at tt on it and on Magic's netlist gave the same figures to
   the printed digits (62.09 dB, 87.61 deg, 137.61 deg, 187.27 MHz;
   ``signoff sim ... ota1_loop --corner tt`` on signoff/integrator1.toml
   and on a scratch copy naming the merged netlist, 2026-12-21).

   Writing a group as one device with ng fingers, as the schematic does,
   is not the same: the kit divides the outer fringe capacitance by ng
   (cfrw = 2e-16 / ng in the lv NMOS parameters), so ten 10 um fingers of
   the OTA1 cascode carried 36 fF more gate capacitance than one 100 um
   device with ng = 10 (AC gate admittance at 1 MHz, plain ngspice), and
   the OTA1 crossover came out 201.6 MHz against 187.3 MHz on Magic's
   netlist. A pytest case holds this difference, so that the merge keeps m.
   The schematics still use ng, so they carry less fringe capacitance than
   the drawn fingers; the extracted runs are the ones signed.

Modulator runs stopped with "timestep too small"
   With trapezoidal integration at reltol = 1e-3 two DC runs stopped at a
   phase edge with "Timestep too small, trouble with node vrefp" (slow_hot
   dc_input = 0.25 in the wide mode at 142 ns, slow_cold dc_input = 0.25
   in the narrow mode at 1.64 us), and Gear integration had stopped in 10
   of 24. Once a run failed, Newton failed at every step size down to
   6e-22 s, and a given netlist always stopped at the same instant.
   The named node means little. ngspice names the first node that fails
   its convergence test, and vrefp is the first node in the numbering that
   no source fixes. A 1e15 ohm resistor placed ahead of the supply, which
   changes only the numbering, moved the slow_cold stop to 1.96 us and
   renamed it vcm. KLU in place of Sparse 1.3 also only moved the stops
   (the tt sine run then stopped at 12.1 us), and so did switching off the
   induced gate noise node of the PSP model in a copy of the model cards.
   The reference lines ring under trapezoidal integration. Each line has
   2 ohm of estimated routing into its 10 pF decoupling, and the line node
   itself carries only a few hundred fF, so its time constant is far below
   the 0.5 ns maximum step. In the slow_hot run the current through the
   2 ohm alternated in sign from step to step and grew from 1.9 to 2.4 uA
   over the 10 ns before the stop. xmu = 0.4 damps this within a few steps
   and both original stops completed, but with the rebiased OTAs it
   stopped two other DC runs (slow_hot dc_input = 0.25 wide at 128 ns,
   slow_cold dc_input = -0.25 narrow at 2.50 us) and the startup run at
   fast_cold (1.84 us), which passes without it (33.3 mV). reltol = 1e-4
   on top of xmu doubled the CPU time of a DC run and still stopped 2 of
   14 (tt dc_input = 0.25 narrow at 3.91 us, slow_cold dc_input = -0.25
   narrow at 4.69 us). Gear at reltol = 1e-3 stopped the slow_cold case
   at 393 ns. None of these was kept. The runs stay at trapezoidal
   integration, reltol = 1e-3, abstol = 1e-10, vntol = 1e-5 and
   rshunt = 1e12. With the rebiased OTAs and these options the two
   original stops and the slow_cold dc_input = -0.25 narrow case all
   completed (0.00 % each), which says more about the chaos than about
   a cure.
   Every stop seen with xmu falls on the rising edge of phi1, where the
   four bootstrapped switches lift their gates above the supply, so the
   bootstrap loop is the next place to look. The 2 ohm stays, since it is
   the estimated routing.
   The first netlist of the reworked quantizer stopped the same way at tt
   in the sine run (4.56 us) and in the agreement run at dc_input = 0.25
   (0.94 us), both on the phi1 edge. Halving the width of the reset-window
   inverter in the quantizer, a change with no effect on the function,
   moved both runs past their stops (both whole runs completed), so the
   stop depends on small numerical changes and is not fixed by this.
   In the fresh-clone CI run of 2026-12-21 with the final netlists
   (integrator1 as schematic, trapezoidal integration at reltol = 1e-3),
   two of the 24 DC runs stopped: fast_cold dc_input = 0.25 in the wide
   mode at 1.42 us and in the narrow mode at 6.84 us, again "trouble with node
   vrefp". The row stays on the
   pending list after three recorded attempts (looser tolerances with
   rshunt, xmu = 0.4, reltol = 1e-4 with and without Gear).
   The fourth attempt looked at the last accepted steps instead of the
   named node. A copy of the fast_cold dc_input = 0.25 wide run, saving
   every node over its last 10 ns, showed the stop right after a step of
   0.29 ns in which the late copy of phi2e in the quantizer rose from 0.1
   to 1.0 V and the StrongARM clock fell by 0.5 V. That edge is timed by
   the quantizer itself (a current-starved ramp on late_b into one small
   inverter), so no source breakpoint cuts the step there, and the 0.5 ns
   maximum step let trapezoidal integration jump across it. The narrow run
   stopped the same way at 0.90 us once the first two changes below were
   made. Three changes were kept. The reference decoupling now sits beside
   the blocks, with the 2 ohm of routing between the pin and the
   decoupling, so the DAC charge no longer crosses the resistor. Two more
   inverters square the late_b ramp before the nor that clocks the
   StrongARMs. The dsm_core decks run with a 0.2 ns maximum step. With
   these, both fast_cold dc_input = 0.25 runs completed, and so did all
   six fast_cold DC runs (``signoff sim signoff/inis_dual.toml agreement
   --corner fast_cold``, 2026-12-21, 0.00 % each). A 0.2 ns step cost
   about 15 % more CPU to that point of the narrow run (101 s against
   88 s), trtol = 1 cost 42 % and a 0.1 ns step 70 %. The decks now
   keep the 0.2 ns step only over the late phase, through a time-step
   guard (see CI run of 77 minutes below).

Plate resets overlapped the signal switches
   The vrefp resets of the feedforward bottom plates turned on at the same
   edge at which the signal switches turned off, and the two Cth switches
   (PMOS to vrefp, NMOS to vrefn, both gated by phi2) formed an inverter
   between the references. For the length of each edge x1, x2, u and vrefn
   were joined to vrefp. The resets now run in a window from the rise of phi2
   to the fall of phi2e (one NAND and one inverter), which opens after the
   signal switches and closes before them.

Layout of integrator1
---------------------

Bootstrap gates loaded by their own wiring
   The first drawing spread each bootstrapped switch over the NMOS row, the
   PMOS row and the capacitor row, so its gate, boot_top and boot_bottom
   nets ran through the metal 4 columns. The gate net carried 144 fF of
   wiring against the 152 fF boot capacitor, the switches hardly turned on
   at the slow corners, and in the settling bench x1 moved by 15 mV where it
   should have moved by 0.25 V (slow_cold, extracted). Each switch is now a
   cluster of its own NMOS, PMOS and boot_top well under its own capacitor,
   whose plates both reach down into the cluster's channel. The gate net now
   carries about 18 fF.

Wiring on the OTA1 nodes
   With every track at minimum spacing, the extraction put 198 fF between
   outp and outn, about 320 fF on each summing node and 430 fF on each fold
   node, and OTA1's loop crossover at tt fell from 252 to 175 MHz. Sensitive
   nets (outputs, summing nodes, top plates, fold nodes, CMFB node) now
   keep at least 2.6 um from their neighbours, the nets with the most risers take the
   lowest tracks, and the rows are aligned to the metal 4 columns. The
   outputs now carry about 220 fF, the summing nodes 125 fF and the fold
   nodes 175 fF. With these, int1_settling at slow_cold is 0.27 % on the
   extracted netlist against 0.09 % on the schematic. In the previous
   version of the drawing (0.30 % there) the extracted netlist with every
   wiring capacitor removed gave 0.086 %, and with only those on the OTA1
   nets removed 0.20 %, so the clock, DAC drive and plate wiring takes the
   larger share.

Cs1 halves 0.23 % apart
   In the first array both capacitor rows had their bottom plates below and
   their top plates above, so the bottom-plate tracks of the Cs1 row ran
   under the summing-node tabs of the Ci1 row, each half over a different
   length. The cs1_halves bench gave a charge gain ratio A/B of 0.99767 at
   tt, enough to cost the narrow mode about 2 dB. The Cs1 row is now
   flipped (top plates down, bottom plates up), so its bottom-plate tracks
   share a channel only with the Ci1 output tabs, and the ratio is 0.99981.

Offset of -3.8 mV from one clock line
   In the first drawing phi2b coupled 7.88 fF onto top_side_n and
   0.002 fF onto its mirror. Cg joins top_side_n to top_n in the wide
   mode, so the phi2b edge entered the n side's sampled charge and x1
   drifted at zero input. The bench ``offset`` put it at -3.84 mV referred
   to the input in the wide mode and +1.37 mV in the narrow mode (tt,
   extracted first drawing, 2026-12-21), where the schematic gave 0.000.
   This was the one decision in 128 that the DC runs showed. integrator1
   is now drawn mirror-symmetric about the differential axis, so every
   clock line meets both halves alike, and the table that ``make
   extracted`` prints holds every p/n pair within 2 % or 1 fF and every
   summing-side clock coupling within 0.2 fF.

Offset of -0.82 mV from the Cs1 halves
   The mirror does not remove every offset. The DAC's zero level is half A
   straight plus half B crossed, which the mirror maps to its opposite, so
   the two Cs1 halves must match each other as well as p and n. In the
   first mirrored drawing the top_p column ran 3 um from bottom_ap's column
   and 6 um from bottom_bp's. That coupled top_p to half A 2.3 fF more than
   to half B and gave -0.82 mV at tt in the wide mode. A vss column now
   runs beside every sensitive column and no column crosses the capacitor
   array, which brought the difference to 0.1 fF and the offset to
   -0.09 mV. The estimate dC x (Vref/2) / Cs1 predicts the measured offset
   to about 10 %.

Cs1 half A coupled more onto its own side
   The p/n mirror leaves half A against half B unchecked, so the symmetry
   table now also gives each bottom plate's coupling onto its own side's
   summing group (sum, top, top_side) less the other side's. In the
   mirrored drawing half A had both units of a side in the column beside
   Ci1 and half B both in the column beside the axis. Half A's plates
   faced Ci1's summing plates and half B's faced the other side's Cs1,
   so bottom_ap took 0.281 fF from sum_p against 0.097 fF for bottom_bp,
   and 0.182 fF from top_n against 0.351 fF. Half A came out 0.43 fF
   (p) and 0.46 fF (n) above half B, and the bench cs1_halves gave a
   charge-gain ratio A/B of 1.0007 (tt, extracted, 2026-12-21).

   The upper Cs1 row now holds half A beside the axis and half B beside
   Ci1, so each half has one unit in each column and the same neighbours.
   Three routing changes took the rest. The bottom-plate tracks of both
   halves of a side run equally far across the axis, so both pass the same
   top-plate tabs. The channel above the Cs1 rows stacks its sum and out
   tracks in the reverse order of the channel below, so the units above
   and below meet them at the same distances. A sensitive column keeps
   2 um from the bottom-plate risers, because top_side_p had run beside a
   riser of bottom_bp from the DAC row. The difference is now -0.024 fF
   (p) and -0.021 fF (n), and the ratio is 0.99998 (tt, extracted,
   2026-12-21).

   The bench's vntol went from 0.1 to 1 uV, because its operating point
   failed on the new netlist under gmin stepping, source stepping and the
   transient start alike. 1 uV is still well below the 25 uV that 0.01 %
   of the step needs, and the previous drawing gives the same 1.0007 at
   1 uV. Note that the units of one half no longer share a
   column, so the x centroids of half A and half B sit 18 um apart on
   either side of the axis. A linear capacitor gradient of 1 ppm/um would
   part them by 18 ppm, far below the 700 ppm that the coupling gave.

Antenna diodes stopped the operating point
   With the kit's dantenna, and then dpantenna, on the port-driven gate
   nets, the operating point of the extracted circuit failed (NaN under
   gmin stepping) at slow_cold, and with dpantenna also at tt in the
   narrow mode. The same netlist solved with the diodes removed or
   replaced by PMOS drains. Each protected net now has the drain of an off
   PMOS (gate, source and bulk on vdd, 0.78 um wide), which is a p+ to
   n-well diode that the kit's antenna deck accepts.

Cs1 charge gain read 0.228 with the resized OTA1
   After the OTA1 resize the cs1_halves bench gave a charge gain of 0.228
   for each half, against 0.2498 before. The bench clocked four cycles of
   reset and then held phi2. OTA1's output common mode starts near vdd and
   takes about ten cycles of the switched-capacitor CMFB to come down to
   vcm (bench offset, tt), and once the clock stops the CMFB no longer
   moves it, so the OTA sat at 1.05 to 1.16 V with its PMOS cascodes in
   triode. The first OTA1 took as long to settle but stopped lower. The
   bench now clocks 16 cycles before it holds phi2. The modulator decks
   keep the clock running through and after reset, so their start was
   not affected beyond the first cycles after release.

Symmetry check stopped a fault build
   The symmetry table first ran with --strict inside ``make extracted``,
   which is also the build of the planted fault cs1_half_b_side. That
   fault draws half B's units 2 um small, which moves the half B couplings
   onto the summing nodes by 0.26 fF, so its build stopped at the table
   and the faults check would have ended with an error instead of a
   caught fault (scratch copy of commit 6701608, 2026-12-21). ``make
   extracted`` now prints the table, and ``make symmetry``, which ``make
   test`` runs on the product's own extraction, fails on a row outside its
   limit.

Fault builds removed each other's kit file
   In the fresh-clone run of commit 9c07d33 the planted fault
   cs1_half_b_side failed to build: its copy's ``make extracted`` stopped
   in the layout script with FileNotFoundError on
   /tmp/via_stack_code_pre.py. The kit's PCell library writes a
   preprocessed module under that fixed name in the temp directory when it
   is imported and deletes it afterwards, and signoff builds the two
   faults that now run ``make extracted`` at the same time, so one build
   deleted the other's file. The run of 35b2ee1 had not met the race. The
   layout script now gives each run a temp directory of its own before it
   imports the library. Two ``make layout`` runs started together in two
   copies both passed and wrote the same geometry as before (KLayout
   LayoutDiff; the GDS files differ only in their time stamps).

Simulation cost
---------------

CI run of 77 minutes
   The fresh-clone CI runs of 2026-12-21 took 77 and 82 minutes, and the
   rows of signoff/inis_dual.toml alone took 3,841 s of wall time and about
   25,500 s of CPU on 8 cores. Most of it went to the 128-cycle DC runs
   of the agreement bench, and most of their time points were set by the
   0.2 ns maximum step of the dsm_core decks. On the cost bench at tt (16
   cycles, ``rusage all``) 63 % of the wide-mode steps were at the
   maximum, 83 % of the CPU went to device evaluation at 3.3 Newton
   iterations a point, and a narrow-mode cycle of 78 ns needed at least
   390 points. The step was cut to 0.2 ns only for the quantizer's
   self-timed late phase (see the entry on "timestep too small" above),
   which comes once a cycle: 2.3 to 5.5 ns after the fall of the clock in
   the wide mode and 3.7 to 8.6 ns in the narrow mode at the four corners
   (clock_gap deck with the late nodes saved, extracted integrator1,
   2026-12-21).

   A longer step everywhere is not safe, since 0.5 ns had stopped the
   fast_cold narrow run at that edge. A pulse source with breakpoints over
   the edge is no help either, because ngspice restarts the step at a
   tenth of its last value after every breakpoint, which costs more points
   than the 0.2 ns step it replaces. The decks now take a maximum step of
   a 64th of the clock period (0.49 ns wide, 1.22 ns narrow) and a
   time-step guard in benches/frontend_sources.spice. Two sine voltages at
   700 MHz in quadrature, gated by a window that opens at each fall of the
   clock (7 ns wide, 11 ns narrow), drive two 1 pF capacitors on nodes of
   their own. Their truncation error holds the step at or below 0.2 ns
   while the window is open and does not bind outside it. With one sine
   alone the step grew to the maximum wherever the sine crossed zero.
   params_timing.sp, which runs the modulator for the dead time, takes the
   same step and guard in place of its own 0.5 ns. On the cost bench the
   Newton iterations fell from 12,776 to 11,285 in the wide mode and
   from 20,890 to 13,158 in the narrow mode.

   With the guard every DC run tried completed: the four that had stopped
   at the late edge (slow_hot and fast_cold at dc_input = 0.25 in the wide
   mode, slow_cold and fast_cold at 0.25 in the narrow mode), the other
   four fast_cold points, slow_hot at 0.25 narrow and slow_cold at 0.25
   wide. Each gave 0, 0.78 or 1.56 %, as the CI run gave at those corners,
   and the two points that first stopped gave the same with the 0.2 ns
   step. The
   startup run at fast_cold, which had stopped once with xmu = 0.4, gave
   20.30 mV (20.1 mV in the CI run). At tt every figure came within 0.2 %
   of its value with the 0.2 ns step except two (table below). The dead
   time of the wide mode moved by 0.5 %. The startup error moved from
   7.02 to 7.51 mV, and a 0.1 ns step gave 7.15 mV, so that figure
   carries about 0.4 mV of numerical error at either step, against a
   50 mV limit. The decision counts of the DC runs
   are chaotic, so a completed run says little about another netlist. The
   guard window has to be widened if a later quantizer moves its late
   phase beyond 5.5 ns (wide) or 8.6 ns (narrow) after the clock's fall.

   Three further options were measured on the cost bench and not taken,
   since each would need its own round of checks. trtol = 14, with the
   guard at 990 MHz to keep its 0.2 ns, cut the Newton iterations by
   another 13 % (wide) and 12 % (narrow). A maximum step of a 32nd of the
   period cut about 9 % in both modes without the guard. In the comparator
   offset deck every bisection step starts from a fresh operating point
   whose gmin stepping fails before source stepping converges;
   ``.option gminsteps=0`` cut that deck from 39 to 35 s of CPU with the
   same offsets and sum gain at tt (wide mode).

   Every run below is ``signoff sim signoff/inis_dual.toml BENCH`` on
   the extracted integrator1, one run folder a run, on 2026-12-21 between
   18:38 and 20:00 with other work on the machine. The runs with the
   0.2 ns step used the previous decks, and the sine figure with that
   step is the CI run's. CPU is ngspice's analysis time of the deck,
   or for the agreement bench the CPU of its transistor-level run, in
   seconds.

   ================================  =========  ========  ==========================  ==========================
   Bench, corner, point              CPU 0.2ns  CPU now   Figure with 0.2 ns          Figure now
   ================================  =========  ========  ==========================  ==========================
   cost, tt, wide, 16 cycles         61         49        3.80 s a cycle              3.06 s a cycle
   cost, tt, narrow, 16 cycles       99         62        6.17 s a cycle              3.87 s a cycle
   agreement, tt, 0.25, wide         461        406       0.78 %, dead time 0.988 ns  0.78 %, dead time 0.983 ns
   agreement, tt, 0.25, narrow       785        450       0.00 %, dead time 0.979 ns  0.00 %, dead time 0.979 ns
   agreement, slow_hot, 0.25, wide   376        385       0.78 %                      0.78 %
   agreement, slow_cold, 0.25, nar.  707        469       0.78 %                      0.78 %
   sine, tt                          2003 (CI)  1623      52.61 dB                    52.61 dB
   power, tt, wide                   228        201       2.051 mW                    2.051 mW
   power, tt, narrow                 368        235       0.870 mW                    0.870 mW
   startup, tt                       250        251       7.02 mV                     7.51 mV
   clock_gap, tt                     41         31        0.497 to 0.612 ns           0.496 to 0.613 ns
   power_blocks, tt                  225        211       2.077 mW                    2.078 mW
   ================================  =========  ========  ==========================  ==========================

   make test now starts pytest and the integrator1 configuration beside
   the modulator's, and .ci/run rebuilds the tables beside make test,
   since no test reads them. Signoff runs a configuration's benches in the
   order of its rows, the locked limits file first, so the sine run starts
   only after 24 others and cannot be moved. The rows are CPU-bound on 8
   cores, so that order costs little. List scheduling of the runs in
   signoff's order on 8 cores, with the CPU of the CI run scaled by the
   ratios above, gives 3,372 s for the old decks (the CI run took 3,841 s,
   a factor of 1.14 for the model runs, post scripts and contention) and
   2,591 s now. With about 2,950 s of rows, some 400 s of planted faults,
   two minutes of set-up and three for the CPU that the integrator1
   configuration (1,181 s with -j 2), pytest and the tables take beside
   them, .ci/run should take about 61 minutes against 77. Reaching
   45 minutes needs about a third less CPU again, which the options above
   do not give. On 2 cores the same estimate is about 11,500 s for the
   rows alone, beyond the 120-minute limit of CI.

   The fresh-clone run of commit afc2921 (the resized OTA1 and the
   redrawn integrator1, with the offset bench at five corners in both
   modes) took 49 minutes: 2,509 s of the modulator's rows, 399 s of its
   faults, and 21,516 s of CPU in all (the README's table), which is about
   45 minutes of 8 cores by itself. The sine run took 1,314 s. The run is
   bound by CPU, so the 45-minute aim needs about a tenth less CPU, and
   the 30-minute aim a third less; half of the CPU is the 24 agreement
   runs, each of which repeats its mode's block-parameter runs because
   signoff's benches share no results.

Operating point lost at slow_cold in the wider mode
   A fresh-clone run of ``signoff run signoff/inis_dual.toml`` on commit
   7910290 (2026-12-22 05:56, empty HOME) ended in ERROR: the agreement
   run at slow_cold, dc_input -0.25, wider mode and the reset_current run
   at slow_cold with the clock stopped high in the wider mode gave no
   value, because ngspice found no operating point (dynamic and true gmin
   stepping, source stepping and the transient fallback all failed,
   "trouble with node vrefp"). The CI run of the same commit exited 1
   after 6,535 s; the part of its log on record shows only the integrator1
   configuration (SIGNOFF OPEN), so its failing item is not known, and the
   run above is the stand-in. Many other runs reached their operating
   point only by source stepping (10 of the 35 other agreement runs, among
   them all three narrow points at fast_cold and at slow_cold).
   With reset held and the clock stopped, nodes that only a switch phase
   defines float: integrator2's sampling plates, the x2 side of
   integrator1's Cg, the switched-capacitor CMFB plates of both OTAs, the
   inner nodes of the off DAC NAND stacks and the comparator tails. At
   rshunt = 1e12 (1 pA at 1 V) the Jacobian at those nodes is nearly
   singular. Operating points of the failing deck at rshunt = 1e9 and 1e10
   both converged by dynamic gmin stepping, and those nodes moved by up to
   0.12 V between the two, the rest by less than 1 mV. At 1e10 the
   operating point converged without gmin or source stepping in all 61
   dsm_core decks of that run (36 agreement, 8 overload, 12 clock_gap,
   3 power, 2 sine), and the reset_current runs of all modes and corners
   converged (slow_cold with the clock high by source stepping). The
   configurations now set rshunt = 1e10, 60 pA at 0.6 V on each node. The shunts
   on each side of a differential pair match, so they move no
   differential figure: the failing agreement point gave 0.78 % against
   the input and the model, tt dc_input 0.25 wider gave 0 and 0.78 % as
   before, and the offset bench at tt gave -0.005 and +0.013 mV (wide,
   narrow; ``signoff sim``, 2026-12-22 08:00 to 08:20).

Settling runs at a 50 ps step from time zero
   The settling bench took a 50 ps maximum step over the whole run,
   although only the two step cycles and the 0.4 Ts sample need it: the
   reset cycles (10 wide, 24 wider) only bring the output common mode
   down, and the tail after the clock stops only gives the final value.
   The bench now runs at a 0.2 ns maximum step, the step that the
   modulator decks keep across the quantizer's self-timed late edge, with
   two gated sines at 2.8 GHz (the modulator decks' guard at four times
   its frequency) holding the step at 44 ps (median) and 50 ps (largest)
   from half a period before release to half a period after the clock
   stops (tt, wider). On the merged netlist the old and new decks gave
   0.005833 / 0.005799 % (tt, wide), 0.002326 / 0.002360 % (slow_cold,
   wide), 0.0816 / 0.0811 % (tt, wider), 0.8867 / 0.8900 % (slow_hot,
   wider), 0.4869 / 0.4865 % (slow_cold, wider) and 0.013398 / 0.013419 %
   (fast_cold, wider); on Magic's netlist 0.8825 / 0.8856 % (slow_hot,
   wider). The old figures are those of the fresh-clone runs of commit
   7910290 on 2026-12-22 (``signoff run signoff/inis_dual.toml`` from
   05:56 and the CI run of that commit), the new ones ``signoff sim ...
   settling`` on the same netlists between 06:10 and 07:30 with other runs
   on the machine. ngspice's analysis time fell from 550 to 620 s to 270
   to 340 s a run on Magic's netlist and from 145 to 190 s to 100 to 170 s
   on the merged one, measured beside other runs.

Wide-mode settling step taken before the common mode had settled
   The fresh-clone CI run of commit 2667eb9 (2026-12-22 07:55 to 09:36)
   ended with int1_settling at 0.667 % at slow_hot on Magic's netlist
   (integrator1 configuration), 0.420 % at slow_cold and 0.311 % at
   sf_hot, against 0.118 % and less before; x1 stood at -0.236 V before
   the second step cycle instead of -0.249 V. The same deck at rshunt =
   1e12 gave 0.051 %, and the deck of 7910290 (50 ps step throughout) at
   rshunt = 1e10 gave 0.667 %, so the step size was not the cause. The
   wide mode had 10 reset cycles, and at slow_hot the output common mode
   stayed near 1.076 V for the first 7 of them at rshunt = 1e10 (4 at
   1e12) before the switched-capacitor CMFB brought it down; the step
   cycles ran while it was still falling (0.89 to 0.74 V, and 0.65 to
   0.58 V at 1e12, against vcm = 0.6 V). The earlier wide figures were
   taken on that falling common mode too, which is why slow_hot and
   slow_cold read about 0.11 %. Both modes now take 24 reset cycles, as the
   wider mode already did: int1_settling reads 0.0059, 0.0120, 0.0019,
   0.00006 and 0.0229 % at tt, slow_hot, slow_cold, fast_cold and sf_hot on
   Magic's netlist and 0.0059, 0.0113, 0.0019 and 0.00002 % on the merged
   one, with the wider figures unchanged (``signoff sim ... settling`` at
   every corner of both configurations, 2026-12-22 15:26 to 15:38).
   The wider mode's 24 cycles were not enough either: in the fresh-clone
   CI run of bd97df9 its common mode at slow_hot and sf_hot undershot vcm
   by about 30 mV near cycle 20 and still moved by 5 mV a cycle when the
   step began, and int1_settling_wider read 0.878 % (merged) and 0.877 %
   (Magic's) at slow_hot and 0.699 % at sf_hot. With 40 cycles the common
   mode is flat to 0.1 mV from cycle 34, and the same netlists read 0.913
   and 0.910 % at slow_hot, 0.756 % at sf_hot and 0.487 % at slow_cold (both
   netlists), against 0.485 % before; the wide mode gives the same figures
   with 24 or 40 cycles (``signoff sim ... settling`` with 40 cycles in
   both modes, 2026-12-22 17:10 to 17:25). The wider mode now takes 40
   reset cycles and the wide mode keeps 24, so the row reads its figure
   from a settled start; the row was missed before and is missed now.

Logic back end
--------------

Timing script stopped by OpenROAD
   The first version of the flow's timing script counted endpoints with
   ``sta::endpoint_violation_count`` after loading ``6_final.odb``, and
   OpenROAD stopped with signal 11 inside that call, so the bench gave no
   figure. The script now asks only ``worst_slack`` for each corner and
   prints the worst paths with ``report_checks``.

Behavioural model
-----------------

Model decisions parted from the ideal loop
   The first model held the circuit states x1' and x2', and with every
   error term off its decisions left those of loop.run after about 4,600
   cycles of the wide mode at -2.5 dBFS. The resonator puts the poles of
   the loop filter at 1 +/- j sqrt(g), a magnitude of 1.0064, so a rounding
   difference of 1e-16 grows by about e^29 in that time and flips a
   decision. The model now keeps the loop's own x1 and x2 and forms its
   sums in the order that loop.run uses, so the two agree bit for bit.

Seed scatter did not fall with the record
   With every term on, the narrow figure spread over 0.67 dB between eight
   seeds at 65,536 cycles and still 0.66 dB at 131,072, because part of
   the scatter is the loop's own quantization pattern, which also moves the
   ideal figure by up to 1 dB with the record length. The narrow figure
   now uses 262,144 cycles and the wide peak 131,072, which keeps both
   spreads under 0.5 dB (Behavioural model, Record length and seeds).

Comparator thresholds counted twice
   The first model set each threshold from Cth/Cu and then added the
   measured offset. The comparator offset bench finds the threshold of the
   whole quantizer, so its offset already holds the Cth/Cu error of the
   sample, and the model counted that error twice. The thresholds are now
   0.5 and -0.5 plus the measured offsets, and Cth enters only the noise of
   the sum (pytest case test_threshold_from_the_offset_alone).

Block parameters
----------------

Held-phase transient stopped at its first step
   The charge step for the slew rate, run on the held integrator of
   ota1_loop.sp, stopped at 3 fs with "timestep too small" (trouble with
   node xbias.pn1), with or without Gear. The 1 MH inductors that hold the
   summing nodes and the CMFB nodes there were the cause. The params_ota
   decks hold them through noiseless 1 nS conductances instead, which are
   open for the 12 ns step and for the AC above 10 kHz, and which add no
   current noise to .noise either.

Output common mode 90 mV high with a conductance hold
   With the CMFB node held through 1 nS, gate leakage set the OTA1 output
   common mode to 0.694 V against 0.603 V in ota1_loop. The CMFB holds and
   the summing-node servo now act with a common-mode gain of 1000. The deck
   then gives 0.603 V, 62.09 dB and a 252 MHz crossover at tt, as ota1_loop
   does.

Slew rate read on the kick
   The steepest slope after the charge step was 4.1e9 V/s. It was the
   recovery from the wrong-way kick that the charge puts on the output
   through Ci1, not slewing. The slope now counts only while the output is
   10 to 90 % of the way from its level before the step to its final
   level, which gives 2.8e8 V/s at tt (OTA1 was sized for 150 V/us a side).

OTA noise read at the output
   The first estimate integrated the differential output noise of the held
   integrator and referred it to the input by (Ci1/Cs1)^2, which gave
   2.3e-7 V^2 for OTA1 at tt in the wide mode. Only the charge that the
   phase leaves on the summing node stays in the integrator, and that is
   the charge that the top-plate side of Cs1 lost, so the output voltage
   overstated it by about ten times. The noise is now read on the top
   plates, and only the spectra of the OTA's own devices are summed,
   because the model counts the kT/C of the switches itself. OTA1 then
   gives 1.6e-8 V^2 at the same point.

Overload and the wider mode's benches
-------------------------------------

Overload bench read the reference during reset
   The first overload run took Vref from the reference pins at time zero,
   where the DAC switches still shorted VREFP to VREFN in reset (before
   the DAC drivers took rst_b), and read 0.39 V. The swing limits came out
   22 % low. The bench now reads the reference at its sources.

Overload recovery counted one decision late
   The bench reads each decision a quarter period into the phase after
   its strobe, where the integrators already hold the states that the
   decision produced. Reading the states at the same instant paired each
   decision with the states after it, so the 16-decision window after
   recovery began on a state still outside the swing. At slow_hot the mean
   code came out +0.125 and -0.125 in the wide and wider modes (schematic
   quantizer before its resize, integrator1 extracted, 2026-12-22). The
   states are now read one period before each decision, which gave 13 and
   9 cycles and mean codes of +0.0625 and 0 on the same records.

Block runs repeated at every agreement point
   Each agreement point simulated its mode's block parameters again, about
   60 s (wider) to 100 s (wide) of ngspice for a set that the other two
   points of the corner and the model bench at the same corner also
   simulate. The first bench to ask now measures the set under a file lock
   in build/block_params, keyed by a digest of the mode, the header
   without the row parameters (narrow, wider, dc_input), the netlist and
   every file of benches/, blocks/ and inis_dual/, and the others read it.
   The rows are unchanged, because the block runs never read those three
   parameters from the header. The first key also took the comment lines,
   where signoff names the bench and the row parameters, so no two runs
   shared a set in the CI run of commit cc75897; comment lines are now
   left out.

Dead-time block run held in reset
   The model's dead time came from a block run that held the integrators
   in reset, so that y = u gave every decision the same margin. Once the
   DAC drivers took rst_b, no DAC half connected in that run, and the
   model bench stopped ("a DAC half did not connect", slow_hot,
   2026-12-22). Reset now ends one cycle before the two measured
   decisions. From zero states at dc_input 0.25 the sum is 0.25 and then
   0.75, so comparator A still decides with 0.25 of Vref to spare.

Clock gap past 1 ns after the switches were doubled
   The switches doubled for the 64 MHz phases (integrator1 top-plate,
   summing and DAC drivers, integrator2 sampling and short, quantizer
   plates) loaded the phase drivers of clock_gen, and the longest gap grew
   from 0.92 to 1.06 ns at slow_hot and 1.02 ns at slow_cold in all three
   modes (clock_gap in the fresh-clone CI run of commit cc75897), past the
   project's 1.0 ns. The phase gates and every phase driver were doubled,
   which gave 0.286 to 0.754 ns, and the two late inverters were lengthened
   from 0.2 to 0.3 um, which gave 0.324 ns at fast_cold to 0.839 ns at
   slow_hot in every mode (``signoff sim signoff/inis_dual.toml clock_gap
   --corner slow_hot,fast_cold,slow_cold,tt``, 2026-12-22).
