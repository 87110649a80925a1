Testbench convergence
=====================

The first testbench ran the 32 start states as parallel counters with one
operating point. At tt the operating point failed for 32 counters in gmin and
source stepping, although one counter converged. The testbench now runs one
counter and sets its start state through the ``start`` parameter in a control
loop, so each of the 32 transients is small.

The single-counter transients then stopped at random fdiv edges with a timestep
too small, both with the kit inverter driver and with a 300 ohm source. The
ideal pulse now reaches the driver through 1 kohm and 5 fF, which rounds its
corners by about 5 ps, and the step is limited to 2 ps. Every transient must
reach its stop time, or the testbench prints no figures.

At ff (-40 °C) the operating point of the counter failed with every node at
NaN, also with .ic on the floating nodes, a larger gmin or rshunt. It converged
at 25 °C with the same models. The transients therefore start with ``uic``.
The start state is given on the flop outputs and the odd phases, the precharged
nodes start high and the stack nodes of the output stages start low, so that no
output moves before the first fdiv edge.
