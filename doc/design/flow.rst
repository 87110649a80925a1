Logic flow
==========

``sigwren_logic`` is placed and routed by the stock ASAP7 flow of the OpenROAD flow scripts (``$FLOW_HOME``).
``flow/config.mk`` sets the design, ``flow/constraint.sdc`` holds its constraint and ``flow/Makefile`` runs the
flow with two cores into ``build/flow`` (``make -f flow/Makefile``). The RTL is read by the slang front end of
Yosys, so the ports are taken as the module has them when the flow runs. Nothing of the flow or the platform is
copied into the project.

Floorplan
---------

The core is sized for 30% utilisation at an aspect ratio of 1, with a 2 µm margin to the die edge, and global
placement spreads the cells to a density of 0.40. The power grid, tap cells, pin layers (M4 and M5) and routing
layers (M2 to M7) are the platform's.

Corners
-------

Synthesis maps to the slow library. Every repair after that sees two corners at once, slow with the platform's
SS libraries (0.63 V, 100 °C) and fast with its FF libraries (0.77 V, 25 °C), with 20 ps of setup and 15 ps of
hold margin. A 5% derate (0.95 early, 1.05 late) is applied at every step that times the design and by the flow
bench.

After synthesis the flow writes the constraint back out (``1_synth.sdc``) and every later step loads that copy,
which keeps no ``set_timing_derate`` and no ``set_input_transition``. The derate is therefore kept in
``flow/derate.tcl``, which ``flow/config.mk`` names as the PRE hook of global placement, resizing,
post-placement repair, clock tree synthesis, global routing and the final report, and which the bench sources
too. Inputs get driving cells in place of transitions, because the written copy keeps those.

The platform's FF library of simple cells is a later release than its SS library. When both are read in one
session, OpenSTA warns (STA-1111) that some XOR, XNOR and half-adder arcs of the FF cells have no match in the
SS cells, so the bench times each corner alone.

Constraint
----------

The reference clock ``clk`` has a period of 3200 ps. Port delays count from the reference edge at the clock pin,
because the PFD, the sampler and the window comparators take the same reference edge, so the tree's latency
inside the block is part of every port path.

==============================================  ================  ========  ==============================================
Ports                                           Max delay (ps)    Min (ps)  Source or destination
==============================================  ================  ========  ==============================================
early                                           180               0         PFD flop on the reference edge
above, below                                    150               0         clocked window comparators
phase[4:0]                                      300, path only    none      Johnson counter on the divided clock
rst_n, addr, wdata, we                          1070              0         host logic on the reference clock
rdata, lock, lost, cal_fail, state              1070              0         host logic on the reference clock
sel_lo, sel_mid, sel_hi, loop_en                2740 ss, 3000 ff  0         sampler, before its window closes
band, trim, ratio, cal, div_rst, bias_en        0                 0         static switches and the swallow counter
==============================================  ================  ========  ==============================================

The minimum input delays are taken as zero, which covers any driver. The early flop's delays come from
``flow/early.sp`` (``python3 measure/deck.py flow/early.sp --corner ss``, schematic). Its output falls 173 ps
after the reference edge at ss and rises 38 ps after it at ff.

The Johnson count changes one bit at a time on the divided clock, whose fastest period in the band search is
625 ps (6.4 GHz at ratio 4). Its bits get ``set_max_delay 300 -ignore_clock_latency``, so that their skew stays
well inside that period, and no hold check.

The host keeps a third of the period on each side of the register port, which leaves the middle third to the
combinational read path from ``addr`` to ``rdata``.

The sampler holds what its switch sees when the window closes. The window opens 23 ps after the reference edge
and lasts 442 ps at ss, and 12 ps and 190 ps at ff (blocks records), so the presets and ``loop_en`` must arrive
within 460 ps at the slow corner and 200 ps at the fast one. A session that holds both corners cannot tell them
apart, so the flow repairs with the slow budget and the bench times the fast corner against its own. At the slow
corner ``loop_en`` arrives 283 ps after the edge, so the fast budget can never hold there.

Each output to an analog pin is loaded with 1 fF of wire and 0.1 fF for every fin of gate that the pin reaches in
the schematics (INVx1 reads 0.58 fF for six fins). The largest are ``band[4]`` (720 fins, 73 fF) and ``trim[4]``
(256 fins, 26.6 fF). Host outputs carry 2 fF. The analog inputs are driven by INVxp33, which matches their
one-fin drivers, the host inputs and ``rst_n`` by BUFx2 and the clock by BUFx4.

Flow bench
----------

The flow bench (``benches/flow_bench.py``) runs the flow from an empty folder, then times the routed block once
for each corner, alone, with the parasitics that OpenRCX extracted from the routing and propagated clocks. Its
slack at a corner is the worse of setup and hold, recovery and removal included. It also counts the detailed
router's violations, the logic's cells and area without taps and fillers, and OpenSTA's power at the typical
corner with every net but the clock tree toggling once in ten cycles (a stated activity).

.. list-table:: Routed logic (flow bench of the two-core sign-off run of revision c314188, routed layout with extracted parasitics)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - slack_slow_ns (setup 0.1606 ns, hold 0.0542 ns)
     - 0.0542
     - at least 0
   * - slack_fast_ns (setup 0.0503 ns, hold 0.0152 ns)
     - 0.0152
     - at least 0
   * - route_violations
     - 0
     - at most 0
   * - logic_area_um2
     - 346.17
     - reported only
   * - logic_cells
     - 3055
     - reported only
   * - logic_power_mw
     - 0.211
     - reported only

The worst check at both corners is a hold check.

The layout fault ``tests/faults/layout_window_units.patch`` writes the slow window in ns (0.46 for 460) in a
constraint whose times are in ps. It makes the flow bench print ``slack_slow_ns`` = −0.293 (faults check of the
two-core CI run of revision c314188).

``doc/plots/logic_routed.png`` is drawn by ``make -f flow/Makefile image`` (``flow/image.tcl`` and
``flow/image.py``) from the last run. The committed plot was drawn at revision 650031f, from a block of 2195
cells, and has not been redrawn.
