Ring bench start-up
===================

The ring bench now biases the ring through the bias block and the V-to-I at mid trim, with the held node on a
ladder tap through the sampler's presets, in place of ideal 50 µA sources. Each band and preset was first
started from an operating point, as before.

At ff (-40 °C) the operating point failed for many of the 96 runs. ngspice's gmin stepping started at
1e-3 S and, at 1e-4 S, the device models returned NaN on every node, so every later step failed too. A
lower gmin (1e-15 S) let the first of those runs converge directly, but 52 runs still failed. At tt one
transient stopped with "timestep too small" at a 0.99 ps step. The circuit has a well-defined state, so the
failure is numerical.

Every run now starts with ``uic`` from a power-up state, as the loop bench does: the supplies at their
value, the ladder taps and the held node at their dc values, and the ring's output low. Frequency is read
over 8 cycles after 6 cycles of start-up. With this the bench runs through at tt, ss and ff with no run that
fails to oscillate (``benches/ring.sp``, schematic).
