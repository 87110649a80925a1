Prescaler q2 coupling
=====================

In the first cut of the prescaler, the q2 devices of the first flop sat next to node a1 (the q2 nmos
drained into a1 and the q2 pmos was in the middle of the pull-up). The q2 node floats while clk is low,
and a1 swings rail to rail in that phase, so q2 was pushed to 0.90 V when a1 charged and to −0.21 V on
other clk falling edges (waveform dump of the prescaler deck at tt, 2.5 GHz and mc low, schematic,
recorded at revision 1a1564d).

The first-flop stacks were reordered so that the mc devices connect to a1 and the q2 devices sit at the
supply ends. In the same dump q2 then stays between −0.06 V and 0.77 V. The order is in
``spice/prescaler.sp`` and TSPC 2/3 prescaler (Sizing). The swallow deck now divides through the same
prescaler (Swallow counter, Testbench).
