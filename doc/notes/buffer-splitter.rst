Splitter loading
================

An intermediate version let the pass gate drive the 40-fin gate of the
complement output inverter directly, with the crossing latch on the splitter
outputs. A node-by-node probe with the stimulus that ``benches/buffer.sp``
then used (an ideal 40 ps ramp) at ss gave duty cycles of 47.2% and 53.3% on
the two outputs (schematic). The second stage and the pass-gate output had 19
to 28 ps edges, and the weaker pull-up at ss moved their mid-supply crossings
by several picoseconds.

The pass gate and the split inverter now drive only the 14-fin predrivers.
The latch was moved to the predriver outputs, where the edges are fastest.
With ``rvt`` devices ``benches/buffer.sp`` at ss then gave 49.5% and 50.3%
(schematic). In that sizing no internal edge of the buffer was slower than
14 ps (20 to 80%) in the same probe at ss (schematic).
