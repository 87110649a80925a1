Prescaler mc window with the junction estimate doubled
======================================================

With every junction area and perimeter doubled (``junction_scale=2``), the prescaler's mc window at ss was
1.483 cycles (228.2 ps at 6.5 GHz) against its limit of 1.5, and 1.571 cycles at 1x. The falling ``mc``
binds in both cases. Doubling the junctions added 6.9 ps to the clk-to-out delay at 5 GHz (43.5 to 50.4 ps)
and about as much to the first stage's setup for a falling ``mc``, which charges a1t, a1m and a1 through the
three-high pull-up.

The window part of the prescaler deck was run alone at ss with ``junction_scale=2`` after each change
(schematic, on revision aad419c with the sizes below). The bisection resolves the window to about 2.4 ps
at 6.5 GHz.

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - mc_fall_window_ps
     - mc_window_cycles
   * - 0
     - sizes of revision aad419c
     - 228.2
     - 1.483
   * - 1
     - np12 from 6 to 10 fins, nn13 from 4 to 6
     - 233.0
     - 1.515
   * - 2
     - also np2 and np3 from 4 to 6
     - 235.8
     - 1.533
   * - 3
     - also np6 from 4 to 6
     - 238.2
     - 1.548
   * - 4
     - step 3 with np12 at 12 and nn13 at 7
     - 238.2
     - 1.548
   * - 5
     - step 3 with nn4 at 4
     - 238.2
     - 1.548

Steps 4 and 5 moved the window by less than one bisection step and cost power, so the sizes of step 3 were
kept. No device on ``clk`` was widened, because the ring's bands are set with the prescaler's ``clk`` load.
The whole deck with these sizes (revision 6ff9f00) gives the figures in TSPC 2/3 prescaler (Results).

The swallow deck, which divides through this prescaler, counts exactly 15, 16 and 17 at 5 GHz and at the top
frequency of tt, ss and ff with these sizes (revision 6ff9f00).
