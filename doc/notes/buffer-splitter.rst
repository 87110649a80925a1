Splitter loading
================

An intermediate version let the pass gate drive the 40-fin gate of the complement output inverter directly,
with the crossing latch on the splitter outputs. A node-by-node probe with the ideal 40 ps ramp that the
buffer deck then used gave duty cycles of 47.2% and 53.3% on the two outputs at ss (schematic, before the
first cut). The second stage and the pass-gate output had 19 to 28 ps edges, and the weaker pull-up at ss
moved their mid-supply crossings by several picoseconds.

The pass gate and the split inverter now drive only the 14-fin predrivers, and the latch was moved to the
predriver outputs, where the edges are fastest. With rvt devices the deck then gave 49.5% and 50.3% at ss,
and no internal edge of the buffer was slower than 14 ps (20 to 80%) in the same probe (schematic). The
arrangement is in ``spice/buffer.sp`` and Output buffer (Second stage and splitter).
