V-to-I and ring chain deck stop
===============================

The first full run of ``benches/vtoi_ring.sp`` at tt printed every figure and still ended with "timestep
too small" (time 3.79228 ns, step 1.25e-24 s, node bb4#branch). The stop time of each reading was then 19
cycles of the previous point, an arbitrary value off the 1 ps step grid. The run that stopped had exactly
that stop time, so ngspice was left with a sliver of a step at the end and gave up there.

A single run of the same point with ``set ngdebug`` showed NaN only in the first Newton attempt at the
operating point, which gmin stepping then solved, and no NaN in the transient. The named node was innocent.

The stop time is now rounded up to a whole picosecond, and the deck counts a reading as failed when its
transient ends short of the stop time. The rerun at tt (``build/vtoi/vtoi_ring_tt``, schematic) gave the
same figures to every printed digit and no stop.
