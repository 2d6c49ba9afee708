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
     - Comparator offset run in the model's parameter runs and the rows
       ``wide_peak_sndr_mismatch`` and ``narrow_sndr_mismatch`` (pending,
       waits for the model).
   * - 2
     - With both NTF zeros at DC the ideal wide peak is 48.4 to 51.1 dB over
       in-band tones, which leaves 0.4 to 1.6 dB for all circuit errors.
     - blocks
     - Resonator capacitor Cg (64 fF a side, wide mode only) from x2 into
       the first integrator. Test tones fixed at the coherent bin nearest
       BW/5 and the spread over tones recorded.
     - ``tests/test_loop.py`` (ideal loop with and without the resonator at
       the named tones) and the rows ``wide_peak_sndr`` and
       ``wide_peak_sndr_stretch`` (pending, model).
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
       switch (four in all). Cu has its own plain switch. Like every
       feedforward plate it is reset to VREFP in the reset window of phi2,
       because an NMOS reset near VCM does not conduct at slow_cold (see
       the design notes).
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
     - Row ``narrow_sndr_mismatch`` (pending, model).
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
     - Logic bench with both orders of pin and clock change (pending,
       waits for the logic).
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
     - Bench ``cs1_halves`` on the extracted integrator1 (``make review``);
       its use in the model is pending until the model exists.

Checked and found to hold: the loop equations give NTF = (1 - z^-1)^2 and
STF = 1 with delaying integrators; the feedforward weights give 1 : 4 :
3.33 with a threshold of 0.5; the DR formula figures; overload of 6 dB
recovers in about 4 cycles with clipped integrators; the references settle
with a 0.55 ns time constant; a 0.5 % DAC half mismatch gives HD2 below
-80 dB in the wide mode.
