Logic back end
==============

``rtl/dsm_digital.sv`` sits between the quantizer latches and the outside.
It turns the two latch levels into a signed three-level code, holds both
integrators in reset while a mode change settles, and flags codes that the
quantizer cannot produce. It runs on the modulator clock CLK, so it sees 32
cycles a microsecond in the wide mode and 12.8 in the narrow mode.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Meaning
   * - ``clk``
     - in
     - Modulator clock, the same CLK that drives dsm_core
   * - ``rst_n``
     - in
     - Asynchronous reset, active low
   * - ``narrow_pin``
     - in
     - Requested mode (1 for narrow), asynchronous
   * - ``qa``, ``qb``
     - in
     - Quantizer latches of comparators A (+0.5) and B (-0.5)
   * - ``rst``
     - out
     - Integrator reset to dsm_core, asserted during the hold
   * - ``narrow``
     - out
     - Registered mode to dsm_core (bias scaling and resonator)
   * - ``code[1:0]``
     - out
     - Signed code v = qa + qb - 1 (``2'b11`` is -1, ``2'b00`` is 0, ``2'b01`` is +1)
   * - ``valid``
     - out
     - ``code`` comes from a settled loop in the current mode
   * - ``error``
     - out
     - Sticky flag for the impossible code (qa, qb) = (1, 0), cleared only by ``rst_n``

Normal operation
----------------

The comparators decide at the fall of phi1e, which follows the falling edge
of CLK, and their SR latches hold qa and qb until the next decision. We
sample both on the rising edge of CLK, half a period away from either
change, so the code registered at a rising edge is the decision taken at the
falling edge before it. At 32 MHz the latches have been stable for about
13 ns by then, even with the 1 ns decision time of slow_cold.

``code`` is registered on every edge and is 0 while the block is in reset.
(qa, qb) = (1, 0) gives code 0 and sets ``error``, which then stays set
through holds and mode changes until ``rst_n`` goes low.

Reset and mode changes
----------------------

``rst_n`` clears every register at once and asserts ``rst``. Its release
passes through two flops, and every other register is cleared by that
synchronised copy. ``narrow_pin`` passes through two more flops, which are
cleared with the rest, so the control sees the pin as it was two edges
earlier.

The hold restarts on reset release, on the edge at which the synchronised
pin first differs from ``narrow``, and on the edge after that, where
``narrow`` takes the new value. ``rst`` falls 16 edges after the last
restart, and ``valid`` rises two edges after ``rst`` falls. ``valid`` falls
on the same edge as ``rst`` rises. The new mode thus reaches dsm_core one
cycle after the integrators are shorted and 16 cycles before they are
released, and a second pin change inside a hold starts the count again.

For a pin change from wide to narrow sampled at edge 0, the sequence is:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - What happens after it
   * - 0, 1
     - The pin passes the two synchroniser flops
   * - 2
     - ``rst`` and the hold start, ``valid`` falls, ``narrow`` is still 0
   * - 3
     - ``narrow`` becomes 1 and the count restarts
   * - 19
     - ``rst`` falls
   * - 21
     - ``valid`` rises

After reset release with the pin low, ``rst`` falls 16 edges after the
second synchroniser flop takes ``rst_n`` high. With the pin high, ``narrow``
is taken three edges into that hold and ``rst`` falls 16 edges later.

CLK may change its frequency only while ``rst_n`` is low or ``rst`` is
asserted. A mode change is therefore made by setting the pin, waiting for
``rst`` and then changing the clock, or by changing both while ``rst_n`` is
held low.

Verification
------------

Bench ``logic`` (``python3 -m inis_dual.logic_bench``, ``make logic``)
compiles the RTL with ``iverilog -g2012`` into two testbenches.

``benches/dsm_digital_tb.sv`` reads ``tests/cases/logic_stream.txt``, one
line a cycle with the clock period, ``rst_n``, the pin and both latch
levels. The stream comes from ``tests/cases/logic_stream.py``, which takes
its decisions from the behavioural model (``inis_dual.model``) with the
hand-set parameter files of ``tests/cases``, every error term on and seed
1. It holds a DC input
and a sine in each mode, the three mode changes below, a change taken back
inside its own hold, and two impossible codes.

* Pin first: the clock changes four cycles after the hold starts.
* Clock first: a reset is released with the pin high, the clock changes
  five cycles after ``rst_n`` rises and the pin changes four cycles later.
* Both while ``rst_n`` is low, which also clears the error flag.

The testbench applies each line 1 ns after a falling edge and keeps its own
reference, written as edge counts since the last restart rather than as a
counter. Before each rising edge it compares all five outputs with the
reference and counts every mismatch. It also counts a clock change outside
the hold and a stream that never reaches valid codes in both modes, the
error flag or two mode and clock changes. Every asynchronous input changes
in the middle of the low phase, so the bench does not cover the cycle of
uncertainty of a synchroniser.

``benches/dsm_digital_reset_tb.sv`` checks that no output is X or Z, from
1 ns after ``rst_n`` falls, through the hold and 8 or more cycles after it,
1 ns after and 1 ns before every rising edge. It powers up with ``rst_n``
unknown and then low with no clock, resets with the clock running and the
pin high, and resets for one cycle with the pin changing inside the hold.

The planted fault ``tests/faults/dsm_digital_hold_short.patch`` ends the
hold one cycle early.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run (2026-12-21, RTL)
     - Figure
     - Source
   * - Stream bench, 2132 cycles
     - failures = 0
     - ``signoff sim signoff/inis_dual.toml logic``
   * - Reset test, 208 checks
     - unknown_outputs = 0
     - same run
   * - Stream bench on the fault copy
     - failures = 12
     - ``signoff run --only faults``, stopped in its clean pass (see below)

Both testbenches also passed on the routed netlist of the flow below
(``make logic-gates`` after ``make flow``, 2026-12-21, failures = 0 and
unknown_outputs = 0). It uses ``6_final.v`` with the kit's cell models at
zero delay, which Icarus reads once the ``ifnone`` lines of their specify
blocks are removed. CI does not run it.

The faults check reruns the clean design's rows before it judges a fault.
In two runs of ``signoff run signoff/inis_dual.toml --only faults -j 2``
on 2026-12-21 that clean pass went through the transistor benches (settling
at the four corners, ota1_loop and power, then the sine run) and was stopped
after 11 minutes, so the check itself has no verdict yet. The fault copy of
the logic bench had finished with 12 failures in both runs.

OpenROAD flow
-------------

Bench ``flow`` (``bash flow/run.sh``, ``make flow``) takes dsm_digital
through the stock flow in ``$FLOW_HOME`` (platform ihp-sg13g2) from
synthesis to the final database, in ``build/flow/orfs`` or the bench's own
run folder. ``flow/config.mk`` sets a 60 x 60 um core, repair at both
corners (``CORNERS = slow fast`` with the platform's slow 1.08 V 125 C and
fast 1.32 V -40 C Liberty, ``HOLD_SLACK_MARGIN`` and ``SETUP_SLACK_MARGIN``
of 0.1 ns), clock tree clusters of 8 to keep the Liberty fanout limit,
tracks on the cells' 0.48 x 0.42 um grid, and fillers with no decap cells.

``flow/dsm_digital.sdc`` constrains CLK at 31.25 ns (32 MHz, the faster
mode) and carries the derate as ``set_timing_derate -early 0.95`` and
``-late 1.05``, on every cell and net delay of data and clock paths, so the
flow's own repair sees it too. qa and qb arrive 0.5 to 3 ns after the
falling edge. rst_n and narrow_pin get 0 to 6.25 ns, which bounds their
wires into the synchronisers, and outputs get 6.25 ns. rst is loaded with
0.2 pF for the reset switch gates of both integrators and the other outputs
with 0.05 pF.

The figures come from ``flow/timing.tcl``, an OpenROAD script run on
``6_final.odb``. It defines the corners slow and fast, reads each Liberty
file for its corner, reads the same SDC, propagates the clock and reads
the flow's own extraction (``6_final.spef``, OpenRCX with the platform's
single rule file) into both corners. ``worst_slack -corner C -max`` and
``-min`` then give setup and hold slack at each corner, with recovery and
removal on the reset pins included, and ``inis_dual/flow_figures.py`` keeps
the worse corner of each. The router's count is the final
``detailedroute__route__drc_errors`` of the route metrics, which must agree
with the number of violations listed in ``5_route_drc.rpt``.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Figure
     - slow
     - fast
     - Worst path
   * - Setup slack
     - 12.313 ns
     - 12.504 ns
     - qb to the error flop, from the falling edge
   * - Hold slack
     - 0.278 ns
     - 0.118 ns
     - first to second flop of the pin synchroniser
   * - Router violations
     - 0
     -
     -

These come from ``signoff sim signoff/inis_dual.toml flow`` and from
``make flow`` (2026-12-21, the same figures). The routed block has 58
cells, 15 of them flops. Over three runs the whole flow took 92 to 124 s of
wall time on 2 cores, with 98 to 128 s of user and about 20 s of system CPU.
