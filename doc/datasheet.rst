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
empty HOME, commit afc2921, 20:43 to 21:32 on 2026-12-21), in which
``signoff run`` ended SIGNOFF PASS for both configurations. The worst
corner is given with its figure, and the margin is measured from the
limit. Model figures come from the behavioural model with block parameters
simulated at that corner or sample; extracted figures are transistor level
with integrator1's capacitance-only extraction (its fingers merged,
``make extracted``, or Magic's own netlist in ``signoff/integrator1.toml``,
whose corners add sf_hot), the other blocks as schematics and estimated
wire loads between blocks; schematic figures have no drawn block in them.

=============================== ============ ================ ============ ======================= ======================
Row                             Limit        Worst figure     Margin       Corner                  Source
=============================== ============ ================ ============ ======================= ======================
wide_peak_sndr                  >= 48 dB     52.71 dB         4.71 dB      slow_cold               model
narrow_sndr (-3 dBFS)           >= 72 dB     77.09 dB         5.09 dB      slow_hot                model
wide_peak_sndr_stretch          >= 51 dB     52.71 dB         1.71 dB      slow_cold               model, printed only
narrow_sndr_stretch             >= 76 dB     77.09 dB         1.09 dB      slow_hot                model, printed only
wide_peak_sndr_mismatch         >= 48 dB     51.99 dB         3.99 dB      tt, sample 3 of 10      model
narrow_sndr_mismatch            >= 72 dB     75.42 dB         3.42 dB      tt, sample 3 of 10      model
model_agreement                 <= 2 %       0.78 %           1.22 %       slow_hot, dc -0.25, wide model and extracted
transistor_dc_tracking          <= 2 %       0.78 %           1.22 %       slow_hot, dc -0.25, wide extracted
transistor_sndr (-6 dBFS)       >= 40 dB     57.53 dB         17.5 dB      tt                      extracted
int1_settling                   <= 0.5 %     0.118 %          0.382 %      slow_hot                extracted
int1_offset (both modes)        +/-0.5 mV    +0.014 mV        0.486 mV     slow_cold, wide         extracted
ota1_dc_gain                    >= 55 dB     59.64 dB         4.64 dB      sf_hot                  extracted
ota1_phase_margin               >= 60 deg    83.7 deg         23.7 deg     fast_cold               extracted
ota1_cm_phase_margin            >= 45 deg    109.0 deg        64.0 deg     slow_cold               extracted
ota2_phase_margin               >= 60 deg    87.2 deg         27.2 deg     fast_cold               extracted
ota2_cm_phase_margin            >= 45 deg    102.2 deg        57.2 deg     slow_cold               extracted
startup                         <= 50 mV     21.4 mV          28.6 mV      slow_hot                extracted
wide_power                      <= 2.5 mW    2.14 mW          0.36 mW      tt                      extracted
narrow_power                    <= 1.2 mW    0.91 mW          0.29 mW      tt                      extracted
logic_bench                     0            0                            RTL                     Icarus
logic_reset                     0            0                            RTL                     Icarus
flow_violations                 0            0                            routed                  OpenROAD flow
flow_setup_slack (5 % derate)   >= 0 ns      12.31 ns         12.31 ns     slow Liberty            routed
flow_hold_slack (5 % derate)    >= 0 ns      0.118 ns         0.118 ns     fast Liberty            routed
integrator1_area                reported     59,148 um2                    drawn                   extracted layout
=============================== ============ ================ ============ ======================= ======================

Project rows of the same run: the non-overlap gap of phi1 and phi2 lies
between 0.33 ns (fast_cold) and 0.92 ns (slow_hot) against 0.3 to 1.0 ns,
and the comparator offset sigma at tt over 30 samples is 0.0222 (A) and
0.0278 (B) of Vref at y against 0.028 (schematic quantizer). The README
gives every row at every corner. The three planted faults of that run
were caught: the OTA1 cascode bias (ota1_dc_gain 54.1 dB at slow_hot), the
units of Cs1 half B drawn 2 um small in schematic and layout (narrow_sndr
30.5 dB) and the reset hold one cycle short (12 logic bench failures); the
layout fault of ``signoff/integrator1.toml`` was caught by LVS. The
project's own layout checks in the same run held: the symmetry table of
the extraction (299 of 299 rows) and the kit's antenna deck (no
violation).

Plots
-----

The plots are generated by ``make datasheet`` (``inis_dual/datasheet.py``)
from the model bench and sine bench run folders at tt. Those committed
here were drawn by ``make datasheet`` started at 11:16 on 2026-12-21 on
commit 35b2ee1, the first drawing of integrator1 with the first OTA1; its
model run gave 52.78 and 77.06 dB and its sine run 52.61 dB. They were not
redrawn after the OTA1 resize and the redraw, whose CI run gives 52.83
and 77.32 dB (model) and 57.53 dB (sine) at tt. The layout picture is
that of the present drawing (``make layout``).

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
power_blocks --corner tt --at narrow=0,1``, the redrawn integrator1
extracted with the resized OTA1, the other blocks schematic, 2026-12-21
21:37, commit afc2921). The bench is dsm_core with one supply meter a
block.

============== ============ ============
Block          Wide, mW     Narrow, mW
============== ============ ============
integrator1    1.549        0.655
integrator2    0.298        0.126
quantizer      0.159        0.072
clock_gen      0.103        0.041
bias_gen       0.057        0.024
Total          2.165        0.918
============== ============ ============

The first OTA1 on the first drawing gave 1.455 and 0.615 mW for
integrator1 (same bench, 2026-12-21 11:09); the resize added the boosters'
bias leg and doubled their current. clock_gen draws 0.02 mW more in the
wide mode than with integrator1 as its schematic and its port wiring as
grounded capacitors (0.082 mW in the same bench earlier on 2026-12-21);
the stand-ins counted the coupling of each phase line to other nets as
coupling to vss, and the difference was not traced further.

The 50 ohm reference sources deliver about 10 uW more in the wide mode
and 4 uW in the narrow mode (bench power, reference_uw, in the CI run of
the Results section). The logic back
end is not included.

Area
----

integrator1 is drawn (``layout/integrator1.py``) and takes 59,148 um2
(170.0 x 347.9 um), DRC and LVS clean in ``signoff/integrator1.toml`` and
free of antenna violations by the kit's deck (the CI run of the Results
section). It is mirror-symmetric about the differential axis; the first
drawing took 187,950 um2 (404 x 465 um). The other blocks are not drawn, and the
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
  for a 300 um core, before integrator1 was drawn (now 170 x 348 um
  alone), so they are likely low; they were not re-estimated. The
  schematics write multi-finger devices with ng, which carries less
  fringe capacitance than the drawn fingers (design notes, Extracted
  integrator1 too slow); the extraction is what is signed.
* The comparator offset sigma misses its 0.028 of Vref budget at
  slow_hot (0.034 and 0.044 over 30 samples, ``signoff/pending``), and 4
  of the 60 offset runs at slow_cold and fast_cold stopped in ngspice
  (README, comparator offset table). The model rows over
  mismatch samples take each sample's own offsets.
