V-to-I deck at −40 °C
=====================

Since the V-to-I deck loads vn and vp with the product ring, its dc sweeps, ac and noise analyses hold the
ring at its mid-rail dc point. At tt and ss the deck prints every figure (revisions 87563ed and d2f4d61,
schematic). At ff (−40 °C) it prints none, and the saturation study has no table at ss cold.

What was tried
--------------

* The first run at ff lost every operating point with the ring present, and gmin stepping, source stepping
  and the transient operating point all failed. The same block without the ring and the prescaler converged.
* A nodeset of vdd/2 on the ring's three nodes made the operating point at trim 16 converge. At trim 0 it
  still failed, until ``itl1`` was raised to 1000.
* With ``itl1`` and ``itl2`` at 1000, the dc sweeps at trims 0 and 16, the ac, the noise and the running
  ring all pass at ff, while the sweep at trim 31 loses its operating point at vx = 0.05 with "Transient op
  failed, timestep too small", and singular-matrix warnings name the starving devices' thermal nodes.
* The saturation study's operating points converge at tt, ss and ff and fail at ss cold in the same way.

Cause and status
----------------

Both failing corners are at −40 °C. The note Prescaler and buffer decks without an operating point at
−40 °C shows that the prescaler's dynamic nodes have no dc definition at that temperature, and the deck
places the prescaler on the ring's divider tap, so it is the likely cause. This has not been checked by a
run without the prescaler. The ring's gates draw no dc current, so the failure is numerical, not a fault
of the V-to-I. Open: hold the prescaler's dynamic nodes with a nodeset in the dc analyses, or read the
transfer from transients started from ``uic``.
