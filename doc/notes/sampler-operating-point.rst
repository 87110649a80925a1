Sampler bench operating point
=============================

At ff the operating point of the sampler deck did not converge. ngspice reported singular pivots at the
internal nodes of the track switches, and gmin stepping and source stepping both failed, although each of
the three sampler instances converged in a deck of its own (schematic, first cut). An lvt track switch
showed the same singular pivots.

The cause is vhold, which sits between off switches whose leakage at −40 °C leaves the node almost
unconnected at dc.

The deck now sets ``rshunt=1e10``, which places 10 GΩ from every node to ground. The shunt draws 35 pA at
mid rail and moves a held vhold by less than 2 µV in a reference cycle (revision cf2546a). A shunt of
1 TΩ did not converge with the final preset switches. The option lives in ``decks/sampler.sp`` and
``decks/window.sp``. Any deck that contains the sampler, the closed loop included, can need it at ff.
