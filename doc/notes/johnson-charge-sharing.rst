First-stage charge sharing
==========================

The first TSPC flops of the Johnson counter placed the clocked pmos at the supply and the data pmos next
to the latch node. A schematic transient of one counter started from 00000 at 312.5 MHz at tt counted
00000, 00001, 00111, which is two bits in a single edge (recorded at revision 1a1564d).

When flop 1 fell after the edge, the data pmos of flop 2 opened and shared the charge of the node above
it with the latch, which rose to about 0.27 V while the clock was high. That held the evaluate nmos
partly on, and the precharged node of flop 2 leaked down within the cycle.

The clocked pmos now sits next to the latch node in every flop, so a data change while the clock is high
can only charge the node above it. The same run then counted the legal cycle. A two-inverter clock buffer
was added during the same work and kept, although it did not fix the fault by itself. The fix lives in
``spice/johnson.sp`` (``johnson_flop`` and ``johnson_flop_oai``) and is described in Johnson counter.
