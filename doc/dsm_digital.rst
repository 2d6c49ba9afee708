Logic back end
==============

``rtl/dsm_digital.sv`` sits between the quantizer latches and the outside.
It turns the two latch levels into a signed three-level code, holds both
integrators in reset while a mode change settles, and flags codes that the
quantizer cannot produce. It runs on the modulator clock CLK, so it sees 64
cycles a microsecond in the wider mode, 32 in the wide mode and 12.8 in the
narrow mode.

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
     - Narrow mode requested, asynchronous
   * - ``wider_pin``
     - in
     - Wider mode requested, asynchronous
   * - ``qa``, ``qb``
     - in
     - Quantizer latches of comparators A (+0.5) and B (-0.5)
   * - ``rst``
     - out
     - Integrator reset to dsm_core, asserted during the hold
   * - ``narrow``
     - out
     - Registered narrow mode to dsm_core (bias level and resonator)
   * - ``wider``
     - out
     - Registered wider mode to dsm_core (bias level)
   * - ``code[1:0]``
     - out
     - Signed code v = qa + qb - 1 (``2'b11`` is -1, ``2'b00`` is 0, ``2'b01`` is +1)
   * - ``valid``
     - out
     - ``code`` comes from a settled loop in the current mode
   * - ``error``
     - out
     - Sticky flag for the impossible code (qa, qb) = (1, 0) or both mode pins high, cleared only by ``rst_n``

The two pins select one of three modes, and the clock must follow the mode:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - ``narrow_pin``
     - ``wider_pin``
     - Mode
     - CLK
     - ``narrow``, ``wider`` to dsm_core
   * - 0
     - 0
     - Wide
     - 32 MHz
     - 0, 0
   * - 1
     - 0
     - Narrow
     - 12.8 MHz
     - 1, 0
   * - 0
     - 1
     - Wider
     - 64 MHz
     - 0, 1
   * - 1
     - 1
     - none
     -
     - unchanged, and ``error`` is set

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 50

   * - Register
     - Bits
     - Reset value
     - Content
   * - ``reset_sync``
     - 2
     - 0 (by ``rst_n``)
     - Release of ``rst_n``, whose second bit clears every register below
   * - ``narrow_sync``, ``wider_sync``
     - 2 each
     - 0
     - Mode pin synchronisers
   * - ``rst``
     - 1
     - 1
     - Integrator reset, the hold
   * - ``narrow``, ``wider``
     - 1 each
     - 0 (wide)
     - Registered mode
   * - ``hold_count``
     - 4
     - 0
     - Edges since the last restart of the hold
   * - ``settle``
     - 2
     - 0
     - Delay from the end of the hold to ``valid``
   * - ``code``
     - 2
     - 0
     - Registered code
   * - ``error``
     - 1
     - 0
     - Error flag

There are 18 flops in all.

Normal operation
----------------

The comparators decide at the fall of phi1e, which follows the falling edge
of CLK, and their SR latches hold qa and qb until the next decision. We
sample both on the rising edge of CLK, half a period away from either
change, so the code registered at a rising edge is the decision taken at the
falling edge before it. At 64 MHz the latches have been stable for about
6 ns by then, even with the 1 ns decision time of slow_cold.

``code`` is registered on every edge and is 0 while the block is in reset.
(qa, qb) = (1, 0) gives code 0 and sets ``error``, which then stays set
through holds and mode changes until ``rst_n`` goes low. Both synchronised
mode pins high set ``error`` on the same edge as they are seen.

Reset and mode changes
----------------------

``rst_n`` clears every register at once and asserts ``rst``, which leaves
the block in the wide mode. Its release passes through two flops, and every
other register is cleared by that synchronised copy. Each mode pin passes
through two more flops, which are cleared with the rest, so the control
sees the pins as they were two edges earlier.

The hold restarts on reset release, on the edge at which the synchronised
pins first ask for a mode other than the registered one, and on the edge
after that, where ``narrow`` and ``wider`` take the new mode. Every change
among the three modes runs through the same hold. ``rst`` falls 16 edges
after the last restart, and ``valid`` rises two edges after ``rst`` falls.
``valid`` falls on the same edge as ``rst`` rises. The new mode thus reaches dsm_core one
cycle after the integrators are shorted and 16 cycles before they are
released, and a second pin change inside a hold starts the count again.

For a pin change from wide to narrow sampled at edge 0, the sequence is
as follows (the other five changes run the same way):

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
     - ``narrow`` becomes 1 (and ``wider`` 0) and the count restarts
   * - 19
     - ``rst`` falls
   * - 21
     - ``valid`` rises

After reset release with both pins low, ``rst`` falls 16 edges after the
second synchroniser flop takes ``rst_n`` high. With one pin high, its mode
is taken three edges into that hold and ``rst`` falls 16 edges later.

Both pins high is not a mode. The block then keeps the mode it has (wide
after a reset), starts no hold and sets ``error``. If the pins come high
inside a hold, the hold runs on in the mode already registered and is not
restarted. When one pin falls again, the mode of the other is taken
through a normal hold, unless it is the registered mode already. Note that two pins changing on the same edge may be
seen one edge apart, so a direct change between narrow and wider can pass
through both high (setting ``error``) or through wide (restarting the hold
once). To avoid the flag, lower one pin before raising the other.

CLK may change its frequency only while ``rst_n`` is low or ``rst`` is
asserted. A mode change is therefore made by setting the pins, waiting for
``rst`` and then changing the clock, or by changing both while ``rst_n`` is
held low.

Verification
------------

Bench ``logic`` (``python3 -m inis_dual.logic_bench``, ``make logic``)
compiles the RTL with ``iverilog -g2012`` into two testbenches.

``benches/dsm_digital_tb.sv`` reads ``tests/cases/logic_stream.txt``, one
line a cycle with the clock period, ``rst_n``, both mode pins and both latch
levels. The stream comes from ``tests/cases/logic_stream.py``, which takes
its decisions from the behavioural model (``inis_dual.model``) with the
hand-set parameter files of ``tests/cases``, every error term on and seed
1. The wider mode runs the wide mode's loop at twice the clock, so its
decisions come from the wide file. The stream holds a DC input and a sine
in each mode, each of the six changes between the three modes, a change
taken back inside its own hold, two impossible codes and three cases of
both pins high.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Change
     - How the stream makes it
   * - Wide to narrow
     - Pin first, the clock changes four cycles after the hold starts
   * - Narrow to wider
     - The narrow pin falls two cycles before the wider pin rises, so the
       hold takes wide and restarts for wider
   * - Wider to wide
     - Clock first: a reset is released with the wider pin high, the clock
       changes five cycles after ``rst_n`` rises and the pin four cycles
       later
   * - Wide to wider
     - Clock and pin while ``rst_n`` is low, which also clears the error
       flag
   * - Wider to narrow
     - Both pins change on the same cycle
   * - Narrow to wide
     - After a change to wide taken back inside its hold, and with the error
       flag set, which must stay set
   * - Both pins high
     - For 20 cycles in the wider mode (no hold), inside a hold to narrow,
       and at a reset release, where the block stays wide until the wider pin
       falls and then goes to narrow

The testbench applies each line 1 ns after a falling edge and keeps its own
reference, written as edge counts since the last restart rather than as a
counter. Before each rising edge it compares all six outputs with the
reference and counts every mismatch. It also counts a clock change outside
the hold, and a stream that misses one of the cases: valid codes in each
mode, each of the six changes (counted from the last valid cycle in one
mode to the first in the next, so the loop runs on both sides), both pins
high, the error flag or six clock changes. Every asynchronous input
changes in the middle of the low phase, so the bench does not cover the
cycle of uncertainty of a synchroniser.

``benches/dsm_digital_reset_tb.sv`` checks that no output is X or Z, from
1 ns after ``rst_n`` falls, through the hold and 8 or more cycles after it,
1 ns after and 1 ns before every rising edge. It powers up with ``rst_n``
unknown and then low with no clock, resets with the clock running and the
narrow pin high, and resets for one cycle with the pin changing inside the
hold. It then makes the six changes with the pins, each clock changing
four cycles into its hold, and holds both pins high in operation and
through a reset with the clock running.

The planted fault ``tests/faults/dsm_digital_hold_short.patch`` ends the
hold one cycle early. pytest also runs the stream bench on copies of the
RTL that treat both pins high as a mode, do not flag it, swap the two mode
outputs or leave ``wider`` unreset, and each copy must fail.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run (2026-12-21, RTL)
     - Figure
     - Source
   * - Stream bench, 3224 cycles
     - failures = 0
     - ``signoff sim signoff/inis_dual.toml logic``
   * - Reset test, 809 checks
     - unknown_outputs = 0
     - same run
   * - Stream bench with the fault applied
     - failures = 22 (rst and valid early at each of the 11 holds)
     - the same command in a copy of the tree with the patch applied

The stream reaches 1147 valid cycles in the wide mode, 944 in the narrow
mode and 886 in the wider mode, sees both pins high for 86 cycles and
changes the clock 11 times.

Both testbenches also passed on the routed netlist of the flow below
(2026-12-21, failures = 0 over 3224 cycles and unknown_outputs = 0 over 809
checks, the commands of ``make logic-gates`` on the bench's run folder). It
uses ``6_final.v`` with the kit's cell models at zero delay, which Icarus
reads once the ``ifnone`` lines of their specify blocks are removed. CI
does not run it.

The faults check reruns every row of the clean design before it judges a
fault, so it takes the length of a whole sign-off run.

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

``flow/dsm_digital.sdc`` constrains CLK at 15.625 ns (64 MHz, the wider
mode, which is the fastest) and carries the derate as ``set_timing_derate -early 0.95`` and
``-late 1.05``, on every cell and net delay of data and clock paths, so the
flow's own repair sees it too. qa and qb arrive 0.5 to 3 ns after the
falling edge, which leaves 4.8 ns of the half period for the code and
error logic. rst_n and both mode pins get 0 to 3.125 ns, which bounds their
wires into the synchronisers, and outputs get 3.125 ns. rst is loaded with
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
     - 4.514 ns
     - 4.701 ns
     - qb to the code flop, from the falling edge
   * - Hold slack
     - 0.296 ns
     - 0.125 ns
     - first to second flop of the narrow pin synchroniser
   * - Router violations
     - 0
     -
     -

These come from ``signoff sim signoff/inis_dual.toml flow`` (2026-12-21,
routed logic, constrained at 64 MHz). The routed block has 81 cells, 18 of
them flops and 17 of them buffers added by timing repair. The whole flow
took 85 s of wall time on 2 cores, with 85 s of user and 18 s of system
CPU. At 32 MHz, before the wider mode, the same bench gave a setup slack
of 12.313 ns and a hold slack of 0.118 ns. The setup slack falls by about
half the period change because the worst path starts at the falling
edge, and the hold slack does not depend on the period.
