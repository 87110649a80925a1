Closed-loop operating point
===========================

The first closed-loop deck at tt held the held node and the filter node at their lock voltage with ``.ic`` and
asked ngspice for an operating point. The operating point failed (singular matrix at the sampler's switch, then
"timestep too small" on the logic levels), because the clamped nodes left the switch and the dynamic nodes of the
PFD and divider without a defined state. The operating point of the oscillator path alone also fails at tt, with
every node NaN after gmin and source stepping (schematic).

Every closed-loop and oscillator run therefore starts with ``uic`` and the supply already up, with the ladder
taps, the held and filter nodes, the ring nodes, the logic inputs and the sampler's pmos gate inverters preset by
``.ic`` (Testbenches, Run settings, and ``measure/runs.py``).
