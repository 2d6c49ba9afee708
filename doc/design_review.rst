Design review
=============

The plan was read by reviewers who had no part in it, working from the
specification and the plan alone. They worked cases by hand and with
difference-equation runs of the loop, and no circuit was simulated. The
table keeps every fault they could show, what was changed, and the test or
run that covers it now. A run named "pending" is on the list that CI prints
(``signoff/pending``) until the part it waits for is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a 4 mV comparator offset sigma (0.074 of Vref at y after the 0.108
       attenuation of the passive sum) 4 to 5 of 40 to 100 draws peaked below
       48 dB in the wide mode, so a 10-sample row would pass about 60 % of
       the time.
     - blocks
     - Offset sigma at most 1.5 mV at the comparator input, with the
       comparator input capacitance counted in the attenuation. Decision
       time and kickback rechecked at that size.
     - Comparator offset bench in the model's block runs, per mismatch
       sample, and the rows ``wide_peak_sndr_mismatch`` and
       ``narrow_sndr_mismatch`` (model, 10 samples).
   * - 2
     - With both NTF zeros at DC the ideal wide peak is 48.4 to 51.1 dB over
       in-band tones, which leaves 0.4 to 1.6 dB for all circuit errors.
     - blocks
     - Resonator capacitor Cg (64 fF a side, wide mode only) from x2 into
       the first integrator. Test tones fixed at the coherent bin nearest
       BW/5 and the spread over tones recorded.
     - ``tests/test_loop.py`` (ideal loop with and without the resonator at
       the named tones) and the rows ``wide_peak_sndr`` and
       ``wide_peak_sndr_stretch`` (model).
   * - 3
     - The DAC step kicks the virtual ground, so OTA1 first moves the wrong
       way and travels further than the x1 step. Together with wcs
       capacitors and the fall of gm at 125 C, the planned 145 MHz and
       125 V/us gave 0.9 to 1.5 % settling error.
     - blocks
     - GBW at least 200 MHz and slew at least 150 V/us a side at both slow
       corners with wcs capacitors. The step is defined from x1' = -0.5 to
       +0.5.
     - ``inis_dual/budget.py`` (kick and wcs terms) and the row
       ``int1_settling`` at every corner.
   * - 4
     - One input node for both Cs1 halves joined VREFP and VREFN through the
       halves at v = 0 for all of phi2, and Cu reset at the DAC level put
       u(n) - v(n-1) into the sum.
     - blocks
     - Each half has its own bottom-plate node and its own bootstrapped
       switch (four in all). Cu has its own plain switch, and its plates
       are reset to VREFP in the reset window of phi2, because an NMOS
       reset near VCM does not conduct at slow_cold. The x2 plates go to
       VREFP and the x1 plates to VREFN in the same window (see the design
       notes).
     - Benches ``sine`` and ``agreement``, and the review bench
       ``vref_current`` (v = 0, reference current during phi2).
   * - 5
     - An SR latch held the previous decision, so a half could connect to
       the old reference until the comparator resolved.
     - costs margin
     - Two return-to-zero lines per half, both low until the StrongARM
       resolves, ANDed with phi2 at the DAC drivers. The SR latch serves
       only the digital output.
     - Review bench ``comparator_delay`` (1 mV and 0.1 mV at slow_cold,
       timed from the strobe to the decision line, ahead of the NAND and
       inverter of the DAC driver) and the agreement rows.
   * - 6
     - The zero level is off by half the Cs1 half mismatch, which costs the
       narrow figure 1 to 5 dB at 1 to 3 sigma.
     - costs margin
     - Halves interleaved in common centroid, and the model draws their
       mismatch.
     - Row ``narrow_sndr_mismatch`` (model, each sample's capacitors
       drawn from the kit's statistics) and the planted fault
       ``tests/faults/cs1_half_b_side.patch`` (half B drawn 2 um small in
       schematic and layout), which the row
       ``narrow_sndr`` catches.
   * - 7
     - A reset switch across Ci pulled each OTA input to VCM and starved the
       PMOS tail at slow_cold after release.
     - costs margin
     - Reset by differential shorts (inp to inn, outp to outn).
     - Rows ``startup`` and ``transistor_dc_tracking``, which start from
       reset.
   * - 8
     - After a wide-to-narrow change, valid returned with the OTAs at 2/5
       current and the clock still at 32 MHz.
     - costs margin
     - The logic registers narrow and changes it only inside its 16-cycle
       reset hold. The clock may change only while reset is held.
     - Row ``logic_bench``. Its stream changes the clock four cycles into
       the hold that a pin change starts, inside the hold after a reset
       release with the pin changing four cycles later, and while
       ``rst_n`` is low. The testbench counts a failure if the clock
       changes outside the hold.
   * - 9
     - A Blackman-Harris lobe covered 9 of the 16 in-band bins of a
       512-cycle record, and the figure moved from 39 to 63 dB with the tone
       bin or came out as nan.
     - costs margin
     - Coherent tone at bin 7, Hann window, noise over bins 1 to 16 less
       bins 5 to 9. The script fails on a short record, an impossible code,
       a noise sum that is not positive or a figure that is not finite.
     - ``tests/test_spectrum.py``, ``tests/test_decisions.py`` and the row
       ``transistor_sndr``.
   * - 10
     - At the quoted 7 s a cycle a 128-cycle run takes about 22 minutes and
       CI about 90 minutes.
     - blocks the CI aim
     - The modulator must run at 3 s a cycle or less at tt, with a shallow
       clock generator and a maximum time step tied to the clock.
     - Bench ``cost`` (16 cycles at tt, figure in the README) and the CPU
       time in every bench log.
   * - 11
     - OTA2 at 100 MHz needs 12.4 ns for 1 % with no slewing.
     - minor
     - GBW at least 130 MHz.
     - Bench ``ota2_loop``.
   * - 12
     - A fixed imbalance between the drawn Cs1 halves (for example 1.5 fF of
       routing on half A, 0.2 %) moves the zero level by 0.1 % and costs the
       narrow figure about 2 dB. DRC, LVS, DC tracking and the transistor
       SNDR row all still pass, and the model, drawing only a random
       mismatch, would still report above 72 dB.
     - costs margin
     - The charge gain of each half is measured on the extracted
       integrator1 to 0.01 %, and that ratio becomes the mean of the
       model's half mismatch, with the random draw added on top.
     - Bench ``cs1_halves`` on the extracted integrator1 (``make review``).
       The model bench takes its ratio, 0.99998 on the mirrored layout
       (0.99981 and 0.99995 on the first drawing), as the mean of the half
       mismatch (``doc/model.rst``). The symmetry table of ``make
       extracted`` holds each half's wiring coupling onto the summing
       nodes to the other half's within 0.2 fF.

Checked and found to hold: the loop equations give NTF = (1 - z^-1)^2 and
STF = 1 with delaying integrators; the feedforward weights give 1 : 4 :
3.33 with a threshold of 0.5; the DR formula figures; overload of 6 dB
recovers in about 4 cycles with clipped integrators; the references settle
with a 0.55 ns time constant; a 0.5 % DAC half mismatch gives HD2 below
-80 dB in the wide mode.

The first transistor-level cut was reviewed the same way, as netlists and
benches, with one rerun of its CI and 100 wide-mode cycles at tt. Its
findings follow the numbering above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Two DC-tracking runs stopped in ngspice with "timestep too small" at
       a phase edge (slow_hot dc_input = 0.25 wide, slow_cold dc_input =
       0.25 narrow), so transistor_dc_tracking had no value there.
     - blocks a binding row
     - Looser tolerances with rshunt, xmu = 0.4, reltol = 1e-4 and Gear
       only moved the stops. The last steps before a stop showed
       trapezoidal integration jumping across the quantizer's own late
       comparator edge. The reference decoupling now sits beside the
       blocks, two inverters square that edge, and the dsm_core decks run
       with a 0.2 ns maximum step (design notes).
     - Row ``transistor_dc_tracking`` at all 24 points.
   * - 14
     - The preamplifier tails took their gate from VCM, so their current
       ran from 8 to 39 uA over the corners, ignored the mode pin, and left
       about 3 % of the previous decision at the next strobe at slow_hot.
     - costs margin
     - Each tail is four vbn bias units: 42 to 59 uA in the wide mode and
       20 to 28 uA in the narrow mode over the four corners.
     - Bench ``comparator_delay`` (``make review``): 0.81 ns at 1 mV and
       1.02 ns at 0.1 mV at slow_cold, and a memory case at slow_hot where
       1 mV decides correctly after a cycle at u = -1 (0.18 mV left of the
       large input).
   * - 15
     - Comparator offset sigma of 0.035 of Vref at y at tt, above the 0.028
       of finding 1, with the preamplifier loading each sum.
     - costs margin
     - The preamplifier offset is stored on series capacitors while both
       sums sit at vrefp, and the preamplifier shrank to 8/0.5 um, which
       raised the sum gain from 33 to 49 mV per unit of y. Sigma is 0.025
       to 0.027 at tt and slow_cold, but 0.049 to 0.053 at slow_hot and
       0.033 to 0.035 at fast_cold after three recorded attempts.
     - Bench ``comparator_offset`` (30 seeds a corner, ``make offset``),
       the rows ``comparator_a_offset_sigma`` and
       ``comparator_b_offset_sigma`` at tt, and the pending item for the
       other corners.
   * - 16
     - OTA1 had 1.7 dB of gain margin at slow_hot, measured at mid swing
       in the wide mode only, and vbpc ignored the mode pin.
     - costs margin
     - The loop benches hold the summing nodes at vrefn by a servo and take
       the output swing and the mode as parameters. That showed 55.4 dB at
       slow_hot, and wider OTA1 boosters give 58.1 dB as one finger and 56.8 dB as the two fingers that the layout needs. The vbpc leg now
       follows the mode pin. At the swing ends OTA1 keeps about 51 dB at
       slow_hot and at ff, 1.08 V, 125 C, where the PMOS source and cascode
       need 0.39 V of the 0.40 V left.
     - ``make ota-swing`` (table in ``doc/ota_gain.rst``) and the rows
       ``ota1_dc_gain`` and ``ota1_phase_margin``. The behavioural model
       takes the gain at mid swing and at the swing ends from its own
       block runs at each corner.
   * - 17
     - Two empty files at the root, four decks with copies of one front
       end, and finding 4 written as a reset to VCM.
     - minor
     - Files removed, ``benches/supplies.spice`` shared by ota1_loop,
       ota2_loop, settling and vref_current, finding 4 corrected.
     - This table and the benches.

Review of the drawn first integrator and of the work beyond the specification
-----------------------------------------------------------------------------

The landed project was rerun from a fresh clone and its netlists, layout
script and extraction were read, with short runs of the reviewers' own.
The plan for the work beyond the specification (the redrawn integrator1,
the wider mode and the decimation filter) was then read by one more
reviewer. Findings 24 to 30 and 32 belong to the wider mode and the
decimation filter and are covered there. The wider mode is built; what it
leaves open stands in ``signoff/pending`` under ``comparator_offset_corners``
(finding 24) and ``int1_settling_wider`` (finding 27), and finding 26 under
``decimation_filter`` until the filter is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - In the first drawing phi2b coupled 7.88 fF onto top_side_n and
       0.002 fF onto top_side_p. Cg joins top_side_n to top_n in the wide
       mode, so x1 drifted at zero input (-3.84 mV referred to the input
       in the wide mode and +1.37 mV in the narrow mode at tt, bench
       ``offset`` on that drawing). This was the one decision in 128 of the
       DC runs.
     - costs margin
     - integrator1 redrawn mirror-symmetric about the differential axis, so
       every clock and switching line meets both halves alike. The Cg top
       sides run as top plates between shields. The offset is +0.0001 to
       +0.014 mV at the five corners in both modes without device mismatch
       (extracted, bench ``offset``, fresh-clone CI run of afc2921).
     - Row ``int1_offset`` (extracted, both modes, five corners) and the
       symmetry table of ``make extracted``.
   * - 19
     - The CMFB tracks xota.botp and xota.topn ran side by side (16.9 fF
       against 0.25 fF for the mirror pair), so the CMFB weighed outp and
       outn unequally.
     - costs margin
     - The CMFB capacitors sit in the mirrored OTA rows and their plates run
       locally between vss shields. botp to topn is now under 0.001 fF.
     - The symmetry table of ``make extracted`` (pairs xota_topp/xota_topn
       and xota_botp/xota_botn) and row ``int1_offset``.
   * - 20
     - The four Cs1 bottom-plate tracks ran 120 to 235 um side by side, with
       45 to 50 fF between halves and unequal totals.
     - costs margin
     - Each bottom plate runs in a column of its own between vss columns,
       from the middle channel of the array to its switches. Bottom plates
       of different halves now couple by at most 2.5 fF, and half A is
       matched to half B onto the summing nodes (a row of the symmetry
       table).
     - The symmetry table (bottom_ap/bottom_an, bottom_bp/bottom_bn) and row
       ``int1_settling``.
   * - 21
     - The kit's antenna deck found 18 gates over Ant.b, which signoff's DRC
       does not run.
     - blocks a release
     - An antenna diode on each port-driven gate net. The kit's deck runs in
       CI as ``make antenna`` and fails on any violation. ``signoff/pending``
       keeps the row ``integrator1_antenna`` (a 'tool:' reason).
     - ``make antenna`` in ``make test``, ``tests/test_antenna.py``.
   * - 22
     - 404 x 465 um, of which 80 % was wiring and empty space.
     - costs area
     - A new floorplan with the device rows under the capacitor array and
       metal 4 columns over the rows: 170.0 x 347.9 um, 59,148 um2; with
       the switches resized for 64 MHz phases 174.6 x 347.2 um, 60,633 um2
       (fresh-clone CI runs of bd97df9 and b88385c).
     - Stretch row ``integrator1_area``.
   * - 23
     - At sf, 1.08 V, 125 C the boosters' drain-source voltage (a PMOS Vsg
       less an NMOS cascode Vgs) fell to 0.128 V against a 0.186 V Vdsat,
       and OTA1's gain to 52.9 dB.
     - blocks a binding row
     - NMOS cascodes widened to 300 um (weak inversion, low Vgs) and the
       boosters at twice their current: 0.24 V against 0.21 V at sf_hot,
       59.6 dB at mid swing there (schematic).
     - The corner sf_hot in ``signoff/integrator1.toml`` (every OTA1 row and
       ``int1_settling``), and ``make crossings`` at sf and fs.
   * - 24
     - The StrongARM dominates the comparator offset behind a preamplifier
       gain of 3.4, and the stored preamplifier offset is only 72 to 78 %
       cancelled.
     - costs margin
     - The StrongARM's drain discharge at the strobe kicked the preamplifier
       outputs through the coupling capacitors and cut the preamplifier gain
       for the decision, so the stored offset no longer matched. 50 fF on
       each preamplifier output holds them (7 % left uncancelled at
       slow_hot, against 30 %), the preamplifier runs on six vbn units with
       a cross pair at 0.97 of its diode loads, and the StrongARM input and
       latch devices are larger. The preamplifier gain reaches 8.0 to 9.8
       at tt, slow_cold and fast_cold and 6.5 (wide) and 5.4 (wider) at
       slow_hot, where a gain of 8 cost recovery time that the 64 MHz
       window does not have (design notes).
     - ``comparator_offset`` over 30 samples (``make offset``): 0.013 to
       0.026 of Vref at all four corners in the wide mode, 0.032 at slow_hot
       in the wider mode (pending, ``comparator_offset_corners``); CI holds
       tt. ``comparator_delay`` in all three modes at every corner (``make
       review``).
   * - 25
     - No case overloads the loop, and no long idle record exists.
     - untested
     - Bench ``overload``: 1.2 of full scale for 32 cycles from reset, then
       zero, counting the decisions until both integrators stay inside the
       swing of a -1 dBFS tone. The loop recovers by itself, so no overload
       detector was added to dsm_digital. ``make idle`` runs 1024 decisions at
       zero and at +0.45 of full scale at fast_cold (``doc/overload.rst``):
       mean codes 0 and +0.44896, no exact repeat in the second half of
       either record, largest in-band tone -67.8 and -60.0 dBFS (OSR 16),
       run once outside CI.
     - The project's rows ``overload_recovery`` (16 cycles or fewer) and
       ``overload_mean_code`` (within 1/16 of zero) in the wide and the wider
       mode at every corner.
   * - 26
     - A third-order CIC and a half-band cannot meet the ripple or the
       alias-rejection row.
     - blocks two rows
     - A fourth-order CIC with a three-tap droop compensator ahead of the
       half-band.
     - Pending (``decimation_filter``).
   * - 27
     - Twice the bias current does not give OTA1 twice the gm at 64 MHz.
     - blocks a row
     - The OTA1 input pair doubled to 320 um, so its gm/ID holds near 13 at
       twice the current (GBW 508 MHz or more at every corner with twice
       IREF, schematic), and the DAC drivers doubled (decision to switch
       gate 101 ps and 177 ps against 142 ps and 264 ps). The gain at twice
       IREF still misses 55 dB at slow_hot and sf_hot, because bias_gen's
       vbpc leg does not follow the current; the wider mode's bias level
       must rebias it (design notes).
     - The wider mode's rows ``ota1_dc_gain_wider`` and
       ``int1_settling_wider`` in both configurations. bias_gen's third
       level adds five legs to vbp and one to vbpc, and the OTA1 PMOS
       cascodes are 300 um, so the gain holds 55.4 dB at sf_hot. The
       settling row misses 0.5 % at slow_hot (0.913 %) and sf_hot (0.756 %),
       meets it at slow_cold (0.487 %), and is pending with three attempts
       (design notes; fresh-clone CI run of b88385c).
   * - 28
     - The wider mode's OTA1 rows would never meet sf_hot.
     - hides a row's worst case
     - ``signoff/integrator1_wider.limits.toml``, included by
       ``signoff/integrator1.toml``.
     - The wider rows at all five corners of integrator1, sf_hot among
       them.
   * - 29
     - Plain switches sized for 32 MHz phases miss the 1 % rule at 64 MHz.
     - costs margin
     - The integrator2 sampling switch and bottom-plate short, the Cg path
       and the OTA1 CMFB switches doubled, the quantizer's plate and
       auto-zero switches resized. Each switch carries its worst
       on-resistance and time constant in the netlist.
     - The slow_cold table in ``doc/switches.rst``.
   * - 30
     - The wider rows add about 25 minutes of CI.
     - blocks the CI aim
     - The dsm_core decks take a maximum step of a 64th of the clock
       period, held near 0.2 ns over the quantizer's self-timed edge by a
       time-step guard, and ``make test`` runs pytest and both
       configurations side by side.
     - The CPU table in the README, from the fresh-clone CI run. The wider
       mode added its model block runs inside the one model run a corner and
       sample, and the agreement points and the model bench now share their
       block parameter sets (design notes); the CI aim of 45 minutes is
       missed with the wider rows (README).
   * - 31
     - OTA1's CMFB loop gain was 6 to 10 dB, 5.7 dB at sf_hot.
     - costs margin
     - The booster sources moved from the input tail to a diode-biased node
       of their own, and three quarters of the fold current is under CMFB
       control: 21.9 to 24.5 dB at the five corners (extracted, ota1_loop in
       the fresh-clone CI run of afc2921).
     - ``ota1_loop`` prints ``cm_loop_gain_db`` at every corner.
   * - 32
     - In reset with the clock stopped low, 1.09 mA flows from VREFP to
       VREFN.
     - costs margin at every clock change
     - Every DAC NAND in integrator1 takes rst_b as a third input, so no DAC
       switch closes in reset. 0.007 uA or less at every corner, mode and
       clock level (``signoff sim``, 2026-12-22).
     - The project's rows ``reset_current`` and ``reset_current_wider``
       (10 uA or less) at every corner, clock stopped low and high.
   * - 33
     - int1_offset was quoted without saying that its bench draws no device
       mismatch.
     - misleads a reader
     - README and datasheet label it "no mismatch" and say the untrimmed
       offset exceeds 0.5 mV in some mismatch samples.
     - Documents only.
