Closed-loop operating point
===========================

The first closed-loop deck at tt held the held node and the filter node at their lock voltage with ``.ic``
and asked ngspice for an operating point. The operating point failed (singular matrix at the sampler's
switch, then "timestep too small" on the logic levels), because the clamped nodes left the switch and the
dynamic nodes of the PFD and divider without a defined state. The operating point of the oscillator path
alone also fails at tt, with every node NaN after gmin and source stepping.

Every closed-loop and oscillator deck therefore starts with ``uic`` and the supply already up, with these
nodes preset by ``.ic``:

- the four ladder taps, because their 2 pF decoupling charges through 10 to 20 kOhm and takes 20 to 30 ns
  to settle (in the product the sequencer's bias-settle step of 24 reference cycles covers it);
- the held node and the filter node;
- the three ring nodes at the rails, because from a supply ramp the ring sits near its balance point for
  more than 10 ns before it starts;
- every logic input at its level, and the gate inverters of the sampler's two pmos switches with their
  outputs high, so that no switch touches the held node while its driver powers up.

Every run named here simulates the schematic.
