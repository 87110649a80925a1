Ring bench start-up
===================

When the ring deck first biased the ring through the bias mirror and the V-to-I at mid trim, with the held
node on a ladder tap through the sampler's presets, each band and preset still started from an operating
point. At ff (-40 °C) the operating point failed for many of the 96 runs. ngspice's gmin stepping started at
1e-3 S, and at 1e-4 S the device models returned NaN on every node, so every later step failed too. A lower
gmin (1e-15 S) let the first of those runs converge directly, but 52 runs still failed. At tt one transient
stopped with "timestep too small" at a 0.99 ps step. The circuit has a well-defined state, so the failure is
numerical.

Every run now starts with ``uic`` from a power-up state, as the loop bench does, with the supplies at their
value, the ladder taps and the held node at their dc values, and the ring's ``out`` low. With this the deck
runs through at tt, ss and ff with no run that fails to oscillate (revision 1590d52, schematic). The start
lives in the power-up state of ``decks/ring.sp``.
