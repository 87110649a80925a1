Closed-loop operating point
===========================

The first closed-loop deck at tt held the held node and the filter node at their lock voltage with ``.ic``
and asked ngspice for an operating point. The operating point failed (singular matrix at the sampler's
switch, then "timestep too small" on the logic levels), because the clamped nodes left the switch and the
dynamic nodes of the PFD and divider without a defined state.

Every closed-loop and oscillator deck now starts from a supply ramp of 50 ps with ``uic``, with the held
node, the filter node and the four ladder taps preset by ``.ic``. The ladder taps must be preset because
their 2 pF decoupling charges through 10 to 20 kOhm, so they take 20 to 30 ns to settle after power-up. In
the product that time is covered by the sequencer's bias-settle step of 24 reference cycles (77 ns).

Every run named here simulates the schematic.
