Output edge rate
================

The first version drove ``clk_p`` and ``clk_n`` from 10-fin rvt inverters fed directly by the splitter. The
buffer deck, which then drove the buffer from an ideal 40 ps ramp, gave 37.7 ps rise and 30.1 ps fall times
into 20 fF and a duty cycle of 48.1% on ``clk_p`` at tt (schematic, before the first cut). The 10 fins could
not charge the load and their own drain capacitance quickly, and the weaker pull-up made the rising edge
the slower one, which shortened the high phase.

Predrivers were inserted behind the splitter and the output inverters were raised to 24:18 fins. The same
deck then gave 16 ps edges and duty cycles within 0.3% of 50% at tt (schematic, rvt devices). The stages are
in ``spice/buffer.sp`` and Output buffer (Second stage and splitter).
