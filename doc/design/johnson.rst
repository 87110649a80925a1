Johnson counter
===============

The counter divides ``fdiv`` by 10 into five phases that change one bit per rising ``fdiv`` edge, so the
logic on the reference clock can bring them in through two-flop synchronisers. It contains five true
single-phase clock flops, a two-inverter clock buffer and two output inverters, 57 transistors in ``rvt``
at minimum length. There is no reset.

Every flop stores the inverse of its first-stage input at the rising edge of the buffered clock. Flops 0,
2 and 4 drive ``phase0``, ``phase2`` and ``phase4`` directly. Flops 1 and 3 hold the complements
(``state1``, ``state3``), and ``phase1`` and ``phase3`` are taken through an inverter. The first stage of
flop 3 is an OR-AND-invert gate, so on each edge

* ``phase0`` becomes not ``phase4``,
* ``phase1`` becomes ``phase0``,
* ``phase2`` becomes ``phase1``,
* ``phase3`` becomes ``phase2`` and (``phase1`` or ``phase3``),
* ``phase4`` becomes ``phase3``.

On the legal cycle ``phase1`` or ``phase3`` is high whenever ``phase2`` is high, so flop 3 acts as a plain
shift stage there. Off the cycle an isolated one in ``phase2`` is not passed on, and every one of the 22
other states reaches the cycle within 10 edges. The slowest start is 01001 (``phase[4:0]``), which needs 10.

.. list-table::
   :header-rows: 1

   * - Step
     - ``phase[4:0]``
     - Step
     - ``phase[4:0]``
   * - 0
     - 00000
     - 5
     - 11111
   * - 1
     - 00001
     - 6
     - 11110
   * - 2
     - 00011
     - 7
     - 11100
   * - 3
     - 00111
     - 8
     - 11000
   * - 4
     - 01111
     - 9
     - 10000

In every flop the clocked pmos of the first stage sits next to the latch node, so a data change while the
clock is high can only charge the node above it (note "First-stage charge sharing"). The clock buffer's
second inverter has 3 fins for the 25 fins of flop clock gates.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - fdiv
     - input
     - divided clock, counts on the rising edge, 1+1 fins of load
   * - phase0, phase2, phase4
     - output
     - bits 0, 2 and 4, direct flop outputs
   * - phase1, phase3
     - output
     - bits 1 and 3, through an inverter
   * - vdd
     - supply
     - 0.70 V nominal
   * - vss
     - supply
     - ground

Each phase drives one synchroniser input (a 2:2 inverter and 0.5 fF) besides the flop inputs inside the
block.

Dynamic nodes
-------------

The flop outputs are driven only while ``fdiv`` is high and float while it is low, so ``phase0``,
``phase2`` and ``phase4`` are dynamic for half of each ``fdiv`` cycle. ``phase1`` and ``phase3`` are
static inverter outputs. A held high output also dips at each rising edge, because its output stack
conducts until the precharged node has fallen. ``hold_excursion_mv`` gives the largest move of a phase
that keeps its value across an edge, and it stays well below the switching threshold of the synchroniser.

If ``fdiv`` stops, the outputs drift and the phases carry no meaning. When the clock returns, the counter
is back on the cycle within 10 edges.

Testbench
---------

``decks/johnson.sp`` drives ``fdiv`` from a sine source squared by two bench inverters ahead of a 1:1
driver, with 1 fF on ``fdiv``, which gives edges near 30 ps at tt. A sine source has no breakpoints, which
a pulse source put in the way of the timestep (note "Johnson testbench convergence"). Each phase carries a
2:2 inverter and 0.5 fF. The block has its own supply. The transients start with ``uic`` from the start
state, with the precharged nodes high and the output stacks low, and run at a maximum step of 0.99 ps.

A control loop sets the start state through the ``start`` parameter (bit i of ``start`` is ``phase<i>``)
and runs 12 ``fdiv`` edges per start at 312.5 MHz. The state is sampled 0.1 period ahead of each edge.
``edges_to_legal_max`` is the largest number of edges before the state is on the cycle, and
``slowest_start`` is the start that needed them. From there on every step must be the next legal state
(``count_errors``) and change exactly one bit (``one_bit_steps``). ``cycle_length`` is the number of edges
before start 0 returns to 00000. ``power_uw`` is the mean block supply power over 10 cycles from start 0
at 312.5 MHz. ``fmax_ghz`` comes from a sweep that runs start 0 and the slowest start from 1 GHz upward in
steps of 25% and then bisects three times, and a rate passes only if both runs pass every check above.
Every transient must reach its stop time, or the deck prints no figures.

``edges_to_legal_max`` must be at most 10, ``cycle_length`` must be 10, ``one_bit_steps`` must be 1 and
``count_errors`` must be 0.

Results
-------

In the run of revision 5738844 (``make deck DECK=johnson CORNER=X``, schematic) every one of the 32 start
states reaches the cycle within 10 edges, one bit changes a step, and ``fmax_ghz`` is 9.6, 6.5 and 13.5
GHz at tt, ss and ff. The crossings run of revision 78196c5 gives ``edges_to_legal_max`` 10 at all four
crossings (verification report, Crossings). The other figures come from an earlier run.

.. list-table:: Johnson deck, schematic (recorded at revision e81213e, before junction areas)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - edges_to_legal_max
     - 10
     - 10
     - 10
   * - slowest_start
     - 9
     - 9
     - 9
   * - cycle_length
     - 10
     - 10
     - 10
   * - one_bit_steps
     - 1
     - 1
     - 1
   * - count_errors
     - 0
     - 0
     - 0
   * - power_uw
     - 0.690
     - 0.614
     - 0.822
   * - hold_excursion_mv
     - 127.7
     - 112.6
     - 152.6

In that run the sweep was limited by the 30 ps edges of the testbench clock, which no longer reached the
rails near ``fmax_ghz``.
