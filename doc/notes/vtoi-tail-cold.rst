V-to-I tail at ss cold
======================

At ss devices, 0.665 V and -40 °C the tail of the degenerated pair leaves saturation at the bottom of the
window. With vhold at vlo, s1 sat at 44 mV and the tail carried 0.81 of its current at vref (operating point
of the V-to-I deck at trim 16, revision 339fb4d with rdeg at 8 kOhm, schematic). The transfer therefore
compresses toward vlo at that crossing. The sign-off corners are not affected, since ss runs at 125 °C.

Three changes were run on that netlist, and none was kept:

.. list-table::
   :header-rows: 1

   * - Change
     - s1 at vlo
     - Tail current at vlo over its value at vref
   * - none
     - 44 mV
     - 0.81
   * - input pair at 512 fins
     - 57 mV
     - 0.86
   * - input pair at 1024 fins
     - 71 mV
     - 0.89
   * - input pair at 512 fins, lvt tails and nbias diode
     - 57 mV
     - 0.86

A wider pair lowers its gate-source voltage only by n·UT·ln 2 a doubling and adds its gate to the held node,
while the 40 nm tail still draws more current as its drain rises well past 3·UT. The lvt tails also squeezed
vp to 74 mV at vhi.

With rdeg at 4.8 kOhm s1 at vlo is 47.9 mV and the tail current 0.826 of its value at vref (operating point
of the block's transfer, revision 777b609, schematic). At the ss cold crossing the local slope departs 91.1%
from its value at vref (``make crossings``, revision 78196c5). The case stays open in ``signoff/pending``
(``vtoi_tail_cold``).

Fix
---

The current-source tails are gone. Each input now has an 8 kOhm resistor from its source to an enable
switch, so nothing under the pair can leave saturation (V-to-I converter, Resistor-tailed pair). At ss cold
with vhold at vlo, s1 is 31 mV and the vhold side carries 0.27 of its current at vref, by design, while the
vref side keeps 1.00 (``decks/vtoi.sp``, revision 799ee14, schematic). With the trim legs at 10 fins a code
the same figures hold (31 mV, 0.27 and 1.00, revision 7a73074).

The chain deck at the crossing (ss devices, -40 °C, 0.665 V, rfactor 1.2, cfactor 1.1, band 28) gives slopes
of 3.91, 3.69 and 3.64 GHz/V at vlo, vref and vhi at trim 16, a worst departure of 12.8% against 91.1%
before (``taskset -c 5 python3 -m measure.deck decks/vtoi_ring.sp --corner ss --temp -40 --vdd 0.665
--rfactor 1.2 --cfactor 1.1``, revision 7a40f72, schematic). Nothing in the pair leaves saturation at vlo
at this crossing any more, and the slope there is inside the window.
