Prescaler q2 coupling
=====================

In the first cut of the prescaler, the q2 devices of the first flop sat next to node a1 (the
q2 nmos drained into a1 and the q2 pmos was in the middle of the pull-up). The q2 node floats
while clk is low, and a1 swings rail to rail in that phase, so q2 was pushed to 0.90 V when a1
charged and to -0.21 V on other clk falling edges. These figures are from a waveform dump of the
prescaler testbench at tt and 2.5 GHz with mc low (schematic).

The first-flop stacks were reordered so that the mc devices connect to a1 and the q2 devices
sit at the supply ends. In the same dump q2 then stays between -0.06 V and 0.77 V.
