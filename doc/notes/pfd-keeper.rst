PFD evaluation node keepers
===========================

The first cut of the PFD held the evaluation nodes (upbar, dnbar) dynamically. The operating point of the
PFD deck at ff (−40 °C) failed with every node at NaN, while tt and ss converged after source stepping
(schematic). While the clock input is low and the flop is armed, these nodes have no path to either rail,
and at ff and −40 °C the leakage is too small to define them.

A weak inverter (1 fin, 40 nm) now feeds each output back to its evaluation node, so upbar and dnbar are
static. The same keeper was added on earlybar in the early flop. The keepers also hold up high through the
long pulses near 95% duty, when the ref input has already fallen. They cost about 7 ps of reset width at
tt in the schematic, which the change in "PFD blind zone near a full period" recovered.

The operating point still needs a defined start at ff. The deck holds upbar and dnbar at VDD by ``.ic``
with ref and fb low. With ref high at t = 0 the arm nodes float, and the ff operating point fails even
with ``.ic`` on them. A transient started with ``uic`` ran at ff from both states. The keepers live in
``spice/pfd.sp`` and the start in ``decks/pfd.sp`` (Phase-frequency detector, Testbench).
