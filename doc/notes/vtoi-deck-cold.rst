V-to-I deck at −40 °C
=====================

The V-to-I deck loads vn and vp with the product ring, so its dc sweeps, ac and noise analyses hold the
ring at its mid-rail dc point. The first version of the deck with the ring printed every figure at tt and ss
(revision 87563ed, schematic), and none at ff.

What was tried
--------------

* At ff every operating point with the ring present failed, and gmin stepping, source stepping and the
  transient operating point all failed with it. The block without the ring and the prescaler converged.
* A nodeset of vdd/2 on the ring's three nodes made the operating point at trim 16 converge. At trim 0 it
  still failed, until ``itl1`` was raised to 1000.
* With ``itl1`` and ``itl2`` at 1000 every analysis passed at ff except the dc sweep at trim 31, which lost
  its operating point at vx = 0.05 with "Transient op failed, timestep too small".

Cause
-----

Both ff and ss cold run at −40 °C, where the prescaler on the ring's divider tap has dynamic nodes with no dc
definition (Prescaler and buffer decks without an operating point at −40 °C). The ring's gates draw no dc
current, so the failure is numerical, not a fault of the V-to-I.

Fix and status
--------------

The deck now gives a nodeset to each of the prescaler's fifteen dynamic nodes, in the state that the
prescaler deck starts from. The trim-31 sweep at ff then converged, and the deck printed every figure at ff
(revision 6b92b51, schematic). At ss cold the dc sweep at trim 0 still loses its operating point at
vx = −0.165, and the saturation study's operating points fail there too. This is open.

With the wider prescaler (revision 501e896) the trim-16 sweep at ff lost its point again, and a gmin of
1e-14 S mends it (V-to-I deck sweep at ff). At ss cold all three dc sweeps now fail at their first points,
vx = −0.175 or −0.17 (revision 2481b88, schematic), so that corner is still open.
