TSPC 2/3 prescaler
==================

The prescaler divides the ring clock by 2 when ``mc`` is low and by 3 when ``mc`` is high. It contains two
true single-phase clock flops and an output buffer, 26 transistors in ``rvt`` at minimum length, and no
passive device besides the wire loads.

Each flop has three stages: a first stage that is transparent while ``clk`` is low, a precharged second
stage, and an output stage that is driven while ``clk`` is high. A flop's output takes the value of its
first stage at the rising ``clk`` edge. The first stage of the first flop is an AND-OR-invert gate, so
``q1`` becomes not (``q1`` or ``q2`` and ``mc``). The second flop copies ``q1`` through the buffer node
``q1b``. Two inverters from ``q1`` drive ``out``, which is therefore in phase with ``q1``.

.. list-table::
   :header-rows: 1

   * - Mode
     - Sequence of (q1, q2)
     - ``out``
   * - mc = 0
     - 10, 01, 10
     - high one cycle, low one
   * - mc = 1
     - 10, 01, 00, 10
     - high one cycle, low two

Every state enters the counting cycle on the next ``clk`` edge, so the block needs no reset. ``mc`` acts
only in state 01, which is always entered on the ``clk`` edge after the one that raises ``out``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - ring clock from the tap inverter, 0.61 to 0.80 fF of load
   * - mc
     - input
     - modulus control from the swallow counter, high for divide by 3
   * - out
     - output
     - divided clock to the swallow counter, rises with ``q1``
   * - vdd
     - supply
     - 0.70 V nominal
   * - vss
     - supply
     - ground

Modulus control timing
----------------------

``mc`` is sampled on the second rising ``clk`` edge after the edge that raises ``out``. It may change at
any time after the rising edge of ``out`` and must have settled ``mc_window_ps`` later (both at VDD/2). The
window is two ``clk`` periods less the clk-to-out delay and the setup of the first stage. It must be at
least 1.5 ``clk`` cycles at the top frequency of every corner. The binding direction is a falling ``mc``,
which must charge the first stage through its three-high pull-up.

Sizing
------

Most devices have 2 fins. The devices that set the mc window are wider, because junction capacitance
lengthens both the clk-to-out delay and the first stage's setup. They are sized for a window of 1.5 cycles
at ss with the junction estimate doubled (notes "Prescaler mc window with junction capacitance" and
"Prescaler mc window with the junction estimate doubled").

.. list-table::
   :header-rows: 1

   * - Device
     - Fins
     - Reason
   * - nn4, nn5
     - 3
     - two-high discharge of b1, which starts the clk-to-out delay
   * - np6
     - 6
     - raises q1 into the buffer and four feedback gates
   * - nn13
     - 6
     - pulls q1b down for the rising ``out`` edge
   * - np12
     - 10
     - rising ``out`` edge into 2 fF and the swallow counter's input
   * - nn14
     - 4
     - falling ``out`` edge into the same load
   * - np2, np3
     - 6
     - upper devices of the three-high pull-up that a late falling ``mc`` charges through
   * - np11
     - 2
     - only the falling ``out`` edge waits on it, so it stays small to spare q1

Only nn5 adds ``clk`` load. In the first flop the ``mc`` devices connect to node a1 and the ``q2`` devices
sit at the supply ends, because ``q2`` floats while ``clk`` is low and a1 swings rail to rail in that phase
(note "Prescaler q2 coupling").

Dynamic nodes
-------------

``q1`` and ``q2`` float while ``clk`` is low, and the first-stage and second-stage nodes float in parts of
the cycle. In waveform dumps of the testbench at ff (schematic, recorded at revision 1a1564d, before
junction areas), coupling through the devices they drive takes ``q1`` to −0.13 V with ``mc`` high and ``q2``
to 0.08 V above VDD. Nets that switch while ``clk`` is low should not be routed along them.

Leakage is not a limit in the calibrated range. The same testbench's sweep at ss with 0.5 and 1 GHz added
(schematic, revision 1a1564d) found both ratios right at both frequencies.

At dc several internal nodes sit between two off devices and are defined only by leakage, which is least at
−40 °C. An operating point of the block can then fail with every node at NaN, so every deck that contains
the prescaler starts its transients from ``uic`` with every dynamic node set (note "Prescaler and buffer
decks without an operating point at −40 °C").

Testbench
---------

``decks/prescaler.sp`` drives ``clk`` from a pulse with 15 ps edges through a bench inverter and ``mc``
through a second one. ``out`` carries 2 fF and a 2:2 inverter. The block has its own supply, so the power
covers the block and the charging of ``out``. Every transient starts from ``uic`` with ``clk`` low and both
flops cleared. Each internal node starts at the level of the node that an on device ties it to, a node
between two off devices starts low, and the sources start at their own levels. The maximum step is 0.99 ps
(note "Prescaler timestep abort").

Ratios are taken from rising edges 3 and 23 of ``out``, and a ratio counts as right only when ``out`` also
swings to within 10% of both rails. ``fmax_ghz`` is the last point of a sweep from 2.5 GHz upward that
stops at the first failure. The deck counts the rising edges of ``out`` before it measures any of them, so
a point where the divider drops edges fails without an ngspice error (note "Prescaler sweep end").
``clk_load_ff`` is the charge drawn through ``clk`` on one rising edge divided by VDD. ``mc_window_ps`` is
found by bisection at the top frequency, with ``mc`` changed after the eighth rising edge of ``out`` and
timed from that edge. Seven steps over two periods resolve the window to 1/64 of a cycle.

Results
-------

.. list-table:: Prescaler deck, schematic (``python3 -m measure.deck decks/prescaler.sp --corner X``, revision 6ff9f00)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, junctions doubled
   * - top_ghz
     - 8
     - 6.5
     - 9
     - 6.5
   * - ratio_mc0 and ratio_mc1 at 2.5 GHz, 5 GHz and top_ghz
     - 2, 3
     - 2, 3
     - 2, 3
     - 2, 3
   * - fmax_ghz
     - 19
     - 14
     - 25
     - 12
   * - delay_ps
     - 27.3
     - 38.1
     - 19.9
     - 44.1
   * - mc_rise_window_ps
     - 225.3
     - 272.9
     - 204.3
     - 266.9
   * - mc_fall_window_ps
     - 206.2
     - 249.3
     - 190.7
     - 238.2
   * - mc_window_ps
     - 206.2
     - 249.3
     - 190.7
     - 238.2
   * - mc_window_cycles
     - 1.65
     - 1.62
     - 1.72
     - 1.55
   * - power_mc0_5g_uw
     - 12.16
     - 10.65
     - 14.14
     - 12.69
   * - power_mc1_5g_uw
     - 8.59
     - 7.56
     - 9.96
     - 9.09
   * - out_rise_ps
     - 5.5
     - 8.4
     - 3.8
     - 9.1
   * - out_fall_ps
     - 11.9
     - 17.3
     - 8.4
     - 19.0
   * - clk_load_ff
     - 0.68
     - 0.61
     - 0.80
     - 0.61

The last column was run with ``--param junction_scale=2``. The window meets its 1.5 cycles there by 0.048
cycles, and by 0.12 cycles at ss with the estimate as it stands. The wider devices cost about 9% more power
than the sizes of revision 886223b (11.19, 9.82 and 12.97 µW with ``mc`` low at tt, ss and ff), and lower
``fmax_ghz`` by 1 or 2 GHz, still well above the top frequency of every corner. The ``clk`` gates are
unchanged, and so is ``clk_load_ff``.

The ``uic`` start of revision a0974b0 left every figure of the deck at tt, ss and ff as revision 777b609
printed it, to every digit but one (power_mc1_5g_uw at ss, 7.01556 against 7.01557 µW). The sweep ends at 26 GHz. Above about 20 GHz the 15 ps edges
of the bench clock take up most of each half period.

The whole deck was run at ss_cold and ff_hot_low with each crossing's temperature, supply and passive
scales on ``measure.deck`` (schematic, revision 6ff9f00). The prescaler contains no passive device and its
wire loads are fixed, so ff_slow_passives and ss_fast_passives repeat ff and ss exactly, as the window part of
the deck run alone at all four crossings confirmed. Every ratio is right at every crossing.

.. list-table:: Prescaler deck at the crossings, schematic (revision 6ff9f00)
   :header-rows: 1

   * - Crossing
     - fmax_ghz
     - mc_fall_window_ps
     - mc_window_cycles
   * - ss_cold
     - 16
     - 253.9
     - 1.65
   * - ff_hot_low
     - 19
     - 266.9
     - 1.74
   * - ff_slow_passives
     - 25
     - 190.7
     - 1.72
   * - ss_fast_passives
     - 14
     - 249.3
     - 1.62

Each ``fmax_ghz`` is well above the fastest ring that calibration counts at the same crossing (5.228, 5.169,
5.762 and 5.57 GHz in the generated report Crossings, run on revision 108bc84), where ``make crossings`` gave
17, 22, 26 and 15 GHz with the earlier sizes.
