Prescaler operating point
=========================

The prescaler testbench failed its operating point at ff whenever mc was low. Every node came
out as nan, and gmin and source stepping did not recover. With mc, q2 and clk low, node a1s
sits between two devices that are both off, so only the leakage of the fast devices at -40 °C
defines it. An .ic on a1s alone was enough to make the operating point converge.

The bench now gives an .ic to a1s and to b2s (the other node that floats in that state), in
addition to q1 and q2. The operating point then converges at tt, ss and ff. At ss and ff,
ngspice still reports a singular matrix at an internal node of nn10 and clears it by gmin
stepping. A deck that instantiates the prescaler and computes an operating point needs the
same .ic on a1s.

Every run named here simulates the schematic.
