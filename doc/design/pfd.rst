Phase-frequency detector
========================

The detector compares the rising edges of ``ref`` and ``fb`` (the divided clock) with two edge flops and a
shared reset. ``up`` rises on the reference edge and ``dn`` on the divided edge, and when both are high the
reset clears both flops. ``up`` drives the PWM driver, so the loop sees the up duty, which grows linearly
with the phase by which the divided edge lags the reference. A third flop samples ``dn`` on each reference
edge and brings it out as ``early``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - input
     - 312.5 MHz reference, rising edge
   * - fb
     - input
     - divided clock ``fdiv``, rising edge
   * - up
     - output
     - high from the reference edge to the reset, drives the 4-fin PWM input
   * - dn
     - output
     - high from the divided edge to the reset
   * - early
     - output
     - 1 after a reference edge at which ``dn`` was already high, so the divided edge came first
   * - vdd, vss
     - supply
     -

Edge flops
----------

Each edge flop has an arm node, an evaluation node (``upbar``, ``dnbar``) and an output inverter. The arm
node charges while the clock input is low and the reset is low. On the rising clock edge the evaluate stack
pulls the evaluation node low and the output rises. The reset clears the arm node, which restores the
evaluation node and ends the output pulse. The reset is the nor of ``upbar`` and ``dnbar``, so the reset
loop holds one gate and leaves the output inverters out.

The evaluation nodes float at dc while the flop is armed and the clock is low, and through long up pulses
once ``ref`` has fallen. A weak inverter (1 fin, 40 nm) feeds each output back to its evaluation node and
keeps it static (note "PFD evaluation node keepers"). The edge flops and the reset nor use lvt devices and
are sized to keep the reset pulse short, so that a divided edge just ahead of the next reference edge does
not hide that edge (note "PFD blind zone near a full period").

.. list-table::
   :header-rows: 1

   * - Devices
     - Fins
     - Reason
   * - arm charge pair (nchargep, nclockp)
     - 2
     - rearms soon after the reset
   * - arm clear (nclearn)
     - 2
     - clears the arm node early in the reset pulse
   * - evaluate stack (nevaluaten, narmn)
     - 3
     - pulls the evaluation node down fast against the keeper
   * - restore (nrestorep)
     - 2
     - ends the reset pulse
   * - output pull-up (noutp)
     - 3
     - drives the 4-fin PWM input
   * - keepers (nkeepp, nkeepn)
     - 1, 40 nm long
     - lose to the evaluate stack and the restore device
   * - reset nor, series pmos and parallel nmos
     - 2 and 1
     - the pmos pair drives both arm clears

Early flag
----------

The early flop is a TSPC flop on rvt devices. While ``ref`` is low its first stage follows ``dn``, and on
the rising ``ref`` edge the sampled value is held on ``earlybar`` until the next edge, with a weak keeper
(1 fin, 40 nm) through the low phase. ``early`` therefore reads 0 when the reference edge comes first and 1
when the divided edge does, and it only has to settle within a reference period. The logic withholds lock
and sets lost while it reads 1 (design review, finding 11).

Testbench
---------

``decks/pfd.sp`` drives ``ref`` and ``fb`` from pulses with 20 ps edges through 1-fin inverters, each with
1 fF of route, and delays ``fb`` by a set percentage of the 3.2 ns period. ``up`` carries a 4:4 inverter
and ``dn`` and ``early`` each a 2:2 inverter. The block has its own supply. The operating point starts with
``upbar`` and ``dnbar`` at VDD by ``.ic`` with ``ref`` and ``fb`` low, because either state is stable at dc
and ``up`` high would put the fb-first runs into the ref-first regime.

The up duty is read at delays of 5 to 95% of a period, and a straight line through these points gives the
gain in %/rad and the largest deviation from it. Delays of 0.5 to 2% and 96 to 99% test the ends of the
range, and delays of −5, −50 and −95% test the fb-first regime. The reset pulse width is read over the
fitted points, and ``early_ref_first`` and ``early_fb_first`` give the flag in the two regimes. Every run
must reach its stop time, or the deck prints no figures. The deck's rules are that the up duty at 97% lies
above that at 95%, ``early_ref_first`` is 0 and ``early_fb_first`` is 1.

Results
-------

.. list-table:: PFD deck, schematic (``make deck DECK=pfd CORNER=X``, revision 5738844)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Up duty gain (%/rad)
     - 15.9
     - 15.9
     - 15.9
   * - Linear range (% of the period)
     - 5 to 95
     - 5 to 95
     - 5 to 95
   * - Reset pulse (ps)
     - 27
     - 37
     - 20
   * - early_ref_first, early_fb_first
     - 0, 1
     - 0, 1
     - 0, 1

At the crossings (``make crossings``, revision 78196c5) the up duty at a 97% delay is 98.09, 97.88, 97.64
and 98.25% at ss_cold, ff_hot_low, ff_slow_passives and ss_fast_passives, above that at 95%, and both
early flags are right (verification report, Crossings).
