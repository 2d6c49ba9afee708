inis-dual datasheet
===================

inis-dual is a dual-mode second-order switched-capacitor delta-sigma
modulator on IHP SG13G2 for the baseband of a multi-standard receiver. It
is a fully differential single loop in the low-distortion feedforward
(CIFF) form with unity signal transfer, a three-level quantizer and a
passive capacitive feedforward sum. One circuit serves both modes: the
mode pin scales every bias current and switches a resonator capacitor,
and the clock changes with the mode. A small logic back end turns the
quantizer latches into a signed code and sequences resets and mode
changes.

============ ========= ========== ===== ============================================
Mode         Band      Clock      OSR   Specification
============ ========= ========== ===== ============================================
Wide         1 MHz     32 MHz     16    peak SNDR at least 48 dB (stretch 51 dB)
Narrow       100 kHz   12.8 MHz   64    SNDR at -3 dBFS at least 72 dB (stretch 76 dB)
============ ========= ========== ===== ============================================

Block diagram
-------------

::

  VINP/VINN --4 boot switches--> Cs1 half A, half B --> OTA1 (Ci1) --x1--> Cs2 --> OTA2 (Ci2) --x2--+
                |                  ^ da, db (RZ)           ^ Cg (wide only) <-------------------------+
                +--TG--> Cu ------------------- C1 (x1) ----------------------- C2 (x2) --+--> two passive sums (+Cth, -Cth)
                                                                                          v
  CLK --> clock_gen --> phi1, phi1e, phi2, phi2e        preamp, comparator A (+0.5)  preamp, comparator B (-0.5)
  IREF, narrow --> bias_gen --> vbp, vbpc, vbn, vbnc           | da_p/da_n            | db_p/db_n
                                                               +--> SR latch --> QA   +--> SR latch --> QB
                                                                        |                     |
  CLK, RST_N, NARROW_PIN ------------------------------------> dsm_digital <-------------------+
                                                 rst, narrow (to the core), code[1:0], valid, error

The loop holds x1' = 0.5 x1 and x2' = 0.3 x2 of the ideal loop

::

  x1(n+1) = x1(n) + u(n) - v(n) - g x2(n)      g = 0.0128 wide, 0 narrow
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
clk            in        modulator clock, 32 MHz (wide) or 12.8 MHz (narrow); phi1 while high
narrow         in        mode, from dsm_digital (1 for narrow)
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
narrow_pin     in        requested mode, asynchronous
qa, qb         in        from the core
rst, narrow    out       to the core
code[1:0]      out       signed code v = qa + qb - 1
valid          out       code comes from a settled loop in the current mode
error          out       sticky flag for (qa, qb) = (1, 0), cleared by rst_n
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
Clock                      32 MHz or 12.8 MHz, 100 ps edges, 50 ohm source
Input source               50 ohm a side
Mode change                narrow_pin may change at any time; the clock may change only
                           while rst_n is low or rst is asserted
========================== ============================================================

The corners of the sign-off are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V,
125 C, wcs passives), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold
(ff, 1.32 V, -40 C, bcs). ``doc/crossings.rst`` adds the crossings of
these ranges.
