V-to-I and ring chain deck stop
===============================

The first full run of ``decks/vtoi_ring.sp`` at tt printed every figure and still ended with "timestep too
small" (time 3.79228 ns, step 1.25e-24 s, node bb4#branch). The stop time of each reading was then 19 cycles
of the previous point, an arbitrary value off the 1 ps step grid. The run that stopped had exactly that stop
time, so ngspice was left with a sliver of a step at the end and gave up there. A single run of the same
point with ``set ngdebug`` showed NaN only in the first Newton attempt at the operating point, which gmin
stepping then solved, and none in the transient, so the named node was innocent.

The stop time is now rounded up to a whole picosecond, and the deck counts a reading as failed when its
transient ends short of the stop time. The rerun at tt gave the same figures to every printed digit and no
stop (revision 5e73109, schematic). Both rules live in the tuning-curve loop of ``decks/vtoi_ring.sp``.
