inis-dual datasheet
===================

inis-dual is a three-mode second-order switched-capacitor delta-sigma
modulator on IHP SG13G2 for the baseband of a multi-standard receiver. It
is a fully differential single loop in the low-distortion feedforward
(CIFF) form with unity signal transfer, a three-level quantizer and a
passive capacitive feedforward sum. One circuit serves all three modes:
the mode pins scale every bias current and switch a resonator capacitor,
and the clock changes with the mode. The wider mode is the wide mode's
loop at twice the clock and twice the bias current. A small logic back end turns the
quantizer latches into a signed code and sequences resets and mode
changes.

============ ========= ========== ===== ============================================
Mode         Band      Clock      OSR   Specification
============ ========= ========== ===== ============================================
Wide         1 MHz     32 MHz     16    peak SNDR at least 48 dB (stretch 51 dB)
Narrow       100 kHz   12.8 MHz   64    SNDR at -3 dBFS at least 72 dB (stretch 76 dB)
Wider        2 MHz     64 MHz     16    peak SNDR at least 48 dB (stretch 51 dB)
============ ========= ========== ===== ============================================

Block diagram
-------------

::

  VINP/VINN --4 boot switches--> Cs1 half A, half B --> OTA1 (Ci1) --x1--> Cs2 --> OTA2 (Ci2) --x2--+
                |                  ^ da, db (RZ)           ^ Cg (not narrow) <------------------------+
                +--TG--> Cu ------------------- C1 (x1) ----------------------- C2 (x2) --+--> two passive sums (+Cth, -Cth)
                                                                                          v
  CLK --> clock_gen --> phi1, phi1e, phi2, phi2e        preamp, comparator A (+0.5)  preamp, comparator B (-0.5)
  IREF, narrow, wider --> bias_gen --> vbp, vbpc, vbn, vbnc    | da_p/da_n            | db_p/db_n
                                                               +--> SR latch --> QA   +--> SR latch --> QB
                                                                        |                     |
  CLK, RST_N, NARROW_PIN, WIDER_PIN -------------------------> dsm_digital <-------------------+
                                          rst, narrow, wider (to the core), code[1:0], valid, error

The loop holds x1' = 0.5 x1 and x2' = 0.3 x2 of the ideal loop

::

  x1(n+1) = x1(n) + u(n) - v(n) - g x2(n)      g = 0.0128 wide and wider, 0 narrow
  x2(n+1) = x2(n) + x1(n)
  y(n)    = u(n) + 2 x1(n) + x2(n),   v(n) = [y > 0.5] + [y > -0.5] - 1

with u, x and v in units of Vref = VREFP - VREFN = 0.5 V. Full scale is
+/-0.5 V differential. Each comparator drives one half of the first
sampling capacitor through return-to-zero lines, so v = QA + QB - 1 and a
late decision delays the DAC connection instead of applying the previous
level.

Pins
----

Analog core (``blocks/dsm_core.spice``):

============== ========= ======================================================================
Pin            Direction Function
============== ========= ======================================================================
vinp, vinn     in        differential input around vcm, +/-0.25 V a side at full scale
vrefp, vrefn   in        references, vcm + 0.25 V and vcm - 0.25 V; 10 pF each on chip
vcm            in        common mode, VDD/2; 10 pF on chip
iref           in        bias current, 10 uA into the pin
clk            in        modulator clock, 32 MHz (wide), 12.8 MHz (narrow) or 64 MHz (wider); phi1 while high
narrow         in        mode, from dsm_digital (1 for narrow)
wider          in        mode, from dsm_digital (1 for wider, never with narrow)
rst            in        integrator reset, from dsm_digital
qa, qb         out       quantizer latches of comparators A (+0.5) and B (-0.5)
vdd, vss       supply    1.08 to 1.32 V
============== ========= ======================================================================

Logic back end (``rtl/dsm_digital.sv``, see ``doc/dsm_digital.rst``):

============== ========= ======================================================================
Pin            Direction Function
============== ========= ======================================================================
clk            in        the same clock as the core
rst_n          in        asynchronous reset, active low
narrow_pin     in        narrow mode requested, asynchronous
wider_pin      in        wider mode requested, asynchronous (both pins low for wide)
qa, qb         in        from the core
rst            out       to the core
narrow, wider  out       registered mode, to the core
code[1:0]      out       signed code v = qa + qb - 1
valid          out       code comes from a settled loop in the current mode
error          out       sticky flag for (qa, qb) = (1, 0) or both mode pins high, cleared
                         by rst_n
============== ========= ======================================================================

Operating conditions
--------------------

========================== ============================================================
Condition                  Range
========================== ============================================================
Supply VDD                 1.08 to 1.32 V
Temperature                -40 to 125 C
VCM, VREFP, VREFN          VDD/2, VCM + 0.25 V, VCM - 0.25 V, from 50 ohm sources
IREF                       10 uA, source of 1 Mohm and 1 pF
Clock                      32 MHz, 12.8 MHz or 64 MHz, 100 ps edges, 50 ohm source
Input source               50 ohm a side
Mode change                narrow_pin and wider_pin may change at any time, never both
                           high; the clock may change only while rst_n is low or rst is
                           asserted
========================== ============================================================

The corners of the sign-off are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V,
125 C, wcs passives), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold
(ff, 1.32 V, -40 C, bcs). ``doc/crossings.rst`` adds the crossings of
these ranges.

Results
-------

Every figure below comes from one fresh-clone CI run (``.ci/run`` with an
empty HOME, commit b88385c, 17:02 to 17:59 UTC on 2026-12-22), in which
``signoff run`` ended SIGNOFF OPEN for both configurations: every row is
met at every corner but int1_settling_wider, which stands in
``signoff/pending`` with three recorded attempts. The worst corner is given
with its figure, and the margin is measured from the limit. Model figures
come from the behavioural model with block parameters simulated at that
corner or sample; extracted figures are transistor level with
integrator1's capacitance-only extraction (its fingers merged, ``make
extracted``, or Magic's own netlist in ``signoff/integrator1.toml``, whose
corners add sf_hot), the other blocks as schematics and estimated wire
loads between blocks; schematic figures have no drawn block in them.

The three modes side by side (worst corner in brackets):

=============================== ===================== ===================== ===========================
Figure                          Narrow                Wide                  Wider
=============================== ===================== ===================== ===========================
Band, clock, OSR                100 kHz, 12.8 MHz, 64 1 MHz, 32 MHz, 16     2 MHz, 64 MHz, 16
SNDR row                        -3 dBFS, >= 72 dB     peak, >= 48 dB        peak, >= 48 dB
SNDR, model, four corners       77.08 dB (slow_hot)   52.56 dB (slow_hot)   52.46 dB (slow_cold)
SNDR, model, 10 samples at tt   75.55 dB              52.21 dB              51.83 dB
Sine, 512 decisions, -6 dBFS    no row                50.64 dB              48.48 dB
DC tracking, 12 points          0 %                   0 %                   0.78 %
Supply power, tt                0.96 mW               2.25 mW               4.36 mW
int1 settling at 0.4 Ts         no row                0.023 % (sf_hot)      0.913 % (slow_hot), pending
OTA1 DC gain                    no row                61.2 dB (sf_hot)      55.4 dB (sf_hot)
Overload recovery               no row                15 cycles             16 cycles
Reference current in reset      0.006 uA or less      0.006 uA or less      0.006 uA or less
Clock non-overlap gap           0.32 to 0.83 ns       0.33 to 0.84 ns       0.33 to 0.84 ns
=============================== ===================== ===================== ===========================

Every row, with its worst figure:

================================ ====== ============ ================ ============ ======================= ======================
Row                              Mode   Limit        Worst figure     Margin       Corner                  Source
================================ ====== ============ ================ ============ ======================= ======================
narrow_sndr (-3 dBFS)            narrow >= 72 dB     77.08 dB         5.08 dB      slow_hot                model
wide_peak_sndr                   wide   >= 48 dB     52.56 dB         4.56 dB      slow_hot                model
wider_peak_sndr                  wider  >= 48 dB     52.46 dB         4.46 dB      slow_cold               model
narrow_sndr_stretch              narrow >= 76 dB     77.08 dB         1.08 dB      slow_hot                model, printed only
wide_peak_sndr_stretch           wide   >= 51 dB     52.56 dB         1.56 dB      slow_hot                model, printed only
wider_peak_sndr_stretch          wider  >= 51 dB     52.46 dB         1.46 dB      slow_cold               model, printed only
narrow_sndr_mismatch             narrow >= 72 dB     75.55 dB         3.55 dB      tt, least of 10 samples model
wide_peak_sndr_mismatch          wide   >= 48 dB     52.21 dB         4.21 dB      tt, least of 10 samples model
wider_peak_sndr_mismatch         wider  >= 48 dB     51.83 dB         3.83 dB      tt, least of 10 samples model
transistor_dc_tracking           both   <= 2 %       0 %              2 %          all 24 points           extracted
model_agreement                  both   <= 2 %       0 %              2 %          all 24 points           model and extracted
transistor_dc_tracking_wider     wider  <= 2 %       0.78 %           1.22 %       slow_hot, slow_cold     extracted
model_agreement_wider            wider  <= 2 %       0.78 %           1.22 %       tt, slow_hot, slow_cold model and extracted
transistor_sndr (-6 dBFS)        wide   >= 40 dB     50.64 dB         10.6 dB      tt                      extracted
transistor_sndr_wider (-6 dBFS)  wider  >= 40 dB     48.48 dB         8.48 dB      tt                      extracted
int1_settling                    wide   <= 0.5 %     0.0229 %         0.477 %      sf_hot                  extracted
int1_settling_wider              wider  <= 0.5 %     0.913 %          missed       slow_hot (also sf_hot)  extracted, pending
int1_offset, no mismatch         narrow +/-0.5 mV    +0.015 mV        0.485 mV     slow_cold               extracted
int1_offset, no mismatch         wide   +/-0.5 mV    -0.010 mV        0.490 mV     fast_cold               extracted
ota1_dc_gain                     wide   >= 55 dB     61.25 dB         6.25 dB      sf_hot                  extracted
ota1_dc_gain_wider               wider  >= 55 dB     55.35 dB         0.35 dB      sf_hot                  extracted
ota1_phase_margin                wide   >= 60 deg    79.1 deg         19.1 deg     fast_cold               extracted
ota1_phase_margin_wider          wider  >= 60 deg    80.5 deg         20.5 deg     fast_cold               extracted
ota1_cm_phase_margin             wide   >= 45 deg    112.5 deg        67.5 deg     slow_cold               extracted
ota1_cm_phase_margin_wider       wider  >= 45 deg    114.9 deg        69.9 deg     slow_cold               extracted
ota2_phase_margin                wide   >= 60 deg    86.6 deg         26.6 deg     fast_cold               extracted
ota2_phase_margin_wider          wider  >= 60 deg    87.6 deg         27.6 deg     fast_cold               extracted
ota2_cm_phase_margin             wide   >= 45 deg    100.8 deg        55.8 deg     slow_cold               extracted
ota2_cm_phase_margin_wider       wider  >= 45 deg    104.1 deg        59.1 deg     fast_cold               extracted
startup                          wide   <= 50 mV     24.1 mV          25.9 mV      slow_hot                extracted
narrow_power                     narrow <= 1.2 mW    0.96 mW          0.24 mW      tt                      extracted
wide_power                       wide   <= 2.5 mW    2.25 mW          0.25 mW      tt                      extracted
wider_power                      wider  <= 4.5 mW    4.36 mW          0.14 mW      tt                      extracted
logic_bench                      all    0            0                             RTL                     Icarus
logic_reset                      all    0            0                             RTL                     Icarus
flow_violations                  all    0            0                             routed                  OpenROAD flow
flow_setup_slack (5 % derate)    all    >= 0 ns      4.514 ns         4.514 ns     slow Liberty, 64 MHz    routed
flow_hold_slack (5 % derate)     all    >= 0 ns      0.125 ns         0.125 ns     fast Liberty            routed
integrator1_area                        reported     60,633 um2                    drawn                   extracted layout
================================ ====== ============ ================ ============ ======================= ======================

Project rows of the same run: the non-overlap gap of phi1 and phi2 lies
between 0.32 ns (fast_cold, narrow) and 0.84 ns (slow_hot, wide and
wider) against 0.3 to 1.0 ns; the reference current with reset held and
the clock stopped low or high is 0.006 uA or less in every mode at every
corner against 10 uA; the overload bench recovers in 16 cycles or fewer
(worst 15 wide at fast_cold, 16 wider at slow_cold and fast_cold) with a
mean code within 1/16 of zero; and the comparator offset sigma at tt over
30 samples is 0.0193 (A) and 0.0173 (B) of Vref at y against 0.028
(schematic quantizer). The README gives every row at every corner. The
planted faults of that run were caught: the OTA1 cascode bias
(ota1_dc_gain 53.6 dB at slow_hot), the units of Cs1 half B drawn 2 um
small in schematic and layout (narrow_sndr 30.5 dB), the reset hold one
cycle short (22 logic bench failures) and, in ``signoff/integrator1.toml``,
one Cs1 unit's bottom plate on the other half (LVS). The project's own
layout checks in the same run held: the symmetry table of the extraction
(299 of 299 rows) and the kit's antenna deck (no violation).

Plots
-----

The plots are generated by ``make datasheet`` (``inis_dual/datasheet.py``)
from the model bench and sine bench run folders at tt. Those committed
here were drawn by ``make datasheet`` started at 11:16 on 2026-12-21 on
commit 35b2ee1, the first drawing of integrator1 with the first OTA1; its
model run gave 52.78 and 77.06 dB and its sine run 52.61 dB. They were not
redrawn after the OTA1 resize, the redraw and the wider mode; the CI run
of the Results section gives 52.79 dB (wide), 77.28 dB (narrow) and
52.63 dB (wider) from the model and 50.64 dB (wide) and 48.48 dB (wider)
from the sine bench at tt, and the plots show no wider mode yet. The
layout picture is that of the present drawing (``make layout``).

.. image:: sndr_vs_level.png

SNDR against input level at the coherent tone nearest BW/5 (model, tt,
noise seed 1, 131,072 cycles wide and 262,144 narrow, levels in 2 dB
steps). The highest points are 52.69 dB (wide) and 76.79 dB (narrow), both
at -2 dBFS, and both modes overload at 0 dBFS (35.3 and 47.5 dB), as a
three-level quantizer behind this loop does. The
spread over in-band tones from BW/10 to BW/2 is about 1.5 dB on the ideal
loop (architecture, Loop) and was not rerun on the model.

.. image:: model_spectrum.png

Output spectra of the model at tt: the wide mode at -2.5 dBFS and the
narrow mode at -3 dBFS, Hann window.

.. image:: transistor_spectrum.png

Spectrum of the transistor-level modulator with integrator1 extracted,
512 decisions of the sine bench at tt (-6 dBFS at bin 7, Hann window). The
record is short, so this figure scatters by about 3 dB and the SNDR rows
come from the model.

Using the IP
------------

Hold ``rst_n`` low while the supply, references, IREF and the clock come
up. After release, dsm_digital keeps the integrators in reset for 16
cycles and raises ``valid`` two cycles later. To change the mode, change
``narrow_pin`` or ``wider_pin`` and then the clock while ``rst`` is asserted
(the hold lasts 17 cycles after the pin change is seen), or change both
while ``rst_n`` is low. Both pins high is not a mode: the block keeps the
mode it has and sets ``error``, so between narrow and wider one pin should
fall before the other rises. Codes with ``valid`` low are to be discarded.
A decimation filter, which is not part of this IP, follows the code at the
clock rate.

Power by block
--------------

Supply power from VDD at tt, -6 dBFS tone, averaged over 32 cycles after
32 to settle (bench power_blocks, ``signoff sim signoff/inis_dual.toml
power_blocks --corner tt --at narrow=0,1`` and ``--at narrow=0 --at
wider=1``, integrator1 extracted, the other blocks schematic, 2026-12-22
06:00 to 06:25, commit 7910290 with rshunt = 1e12). The bench is
dsm_core with one supply meter a block.

============== ============ ============ ============
Block          Wide, mW     Narrow, mW   Wider, mW
============== ============ ============ ============
integrator1    1.567        0.663        3.053
integrator2    0.299        0.127        0.580
quantizer      0.226        0.103        0.422
clock_gen      0.130        0.052        0.259
bias_gen       0.057        0.024        0.095
Total          2.278        0.968        4.409
============== ============ ============ ============

The wider mode runs every bias current at twice the wide mode's, and its
switch drivers and clock lines at twice the rate, so each block takes
1.87 to 1.99 times its wide-mode power; the wider total is 4.41 mW
against the 4.5 mW row, whose figure comes from bench power (4.36 mW in
the CI run of the Results section). Against the run of afc2921 (2.165 and
0.918 mW) the quantizer gained 0.067 mW in the wide mode with its fourth
resize and clock_gen 0.027 mW with its doubled phase drivers and the
larger switches that they drive.

The first OTA1 on the first drawing gave 1.455 and 0.615 mW for
integrator1 (same bench, 2026-12-21 11:09); the resize added the boosters'
bias leg and doubled their current. clock_gen draws 0.02 mW more in the
wide mode than with integrator1 as its schematic and its port wiring as
grounded capacitors (0.082 mW in the same bench earlier on 2026-12-21);
the stand-ins counted the coupling of each phase line to other nets as
coupling to vss, and the difference was not traced further.

The 50 ohm reference sources deliver a further 4.6 uW in the narrow mode,
11.5 uW in the wide mode and 22.9 uW in the wider mode (bench power,
reference_uw, in the CI run of the Results section). The logic back
end is not included.

Area
----

integrator1 is drawn (``layout/integrator1.py``) and takes 60,633 um2
(174.6 x 347.2 um), DRC and LVS clean in ``signoff/integrator1.toml`` and
free of antenna violations by the kit's deck (the CI run of the Results
section). It is mirror-symmetric about the differential axis; the first
drawing took 187,950 um2 (404 x 465 um), and the redrawing before the
switches were resized for 64 MHz phases 59,148 um2 (170.0 x 347.9 um).
The area row is reported, with no limit. The other blocks are not drawn, and the
datasheet gives no area for them. The routed dsm_digital has 58 cells,
15 of them flip-flops (``doc/dsm_digital.rst``).

.. image:: integrator1_layout.png
   :width: 60 %

Estimates and limits of the figures
-----------------------------------

* The SNDR rows come from the behavioural model (``doc/model.rst``),
  whose parameters are simulated from the cells at each corner and
  mismatch sample. The OTA noise in it is an estimate from .noise,
  because ngspice has no periodic noise analysis and its devices are
  silent in transient.
* The transistor-level figures use integrator1's extraction and
  estimated wire loads on the undrawn blocks and between blocks. The
  loads between blocks (10 to 30 fF a line in dsm_core) were estimated
  for a 300 um core, before integrator1 was drawn (now 175 x 347 um
  alone), so they are likely low; they were not re-estimated. The
  schematics write multi-finger devices with ng, which carries less
  fringe capacitance than the drawn fingers (design notes, Extracted
  integrator1 too slow); the extraction is what is signed.
* The comparator offset sigma meets its 0.028 of Vref budget at all four
  corners in the wide mode (0.013 to 0.026 over 30 samples, schematic
  quantizer, every run complete) but misses it at slow_hot in the wider
  mode (0.032 A and 0.030 B, ``signoff/pending``; README, comparator
  offset table). CI holds tt. The model rows over mismatch samples take
  each sample's own offsets.
* int1_settling_wider misses 0.5 % at slow_hot and sf_hot after three
  recorded attempts (``signoff/pending``), so the wider mode's first
  integrator leaves up to 0.91 % of a full-scale step at 0.4 Ts there
  (0.913 % merged and 0.910 % Magic's at slow_hot, 0.756 % at sf_hot, CI
  run of the Results section). The model's settling comes from OTA1's simulated slew rate and
  unity-gain frequency at each corner (``doc/model.rst``), not from this
  bench, and leaves out the reference recovery; the transistor-level
  sine and DC rows of the wider mode run at tt and at the four corners
  respectively.
* The int1_offset figures are taken without device mismatch. The offset
  is untrimmed, and with the kit's mismatch draws the first integrator's
  offset falls outside 0.5 mV in some samples at tt (seen in a run
  outside the project's benches; none of them measures this offset with
  mismatch).
* The wider mode's reference: the figures take VREFP, VREFN and VCM from
  50 ohm sources with 10 pF of decoupling on the core side; with stiff
  references the same netlist settles to 0.40 % at slow_hot (design
  notes).
