Testbench convergence
=====================

The first testbench ran the 32 start states as parallel counters with one
operating point. At tt the operating point failed for 32 counters in gmin and
source stepping, although one counter converged. The testbench now runs one
counter and sets its start state through the start parameter in a control
loop, so each of the 32 transients has its own small operating point.

The single-counter transients then stopped at random fdiv edges with a timestep
too small, both with the kit inverter driver and with a 300 ohm source. The
ideal pulse now reaches the driver through 1 kohm and 5 fF, which rounds its
corners by about 5 ps, and the step is limited to 2 ps. Every transient must
reach its stop time, or the testbench prints no figures.
