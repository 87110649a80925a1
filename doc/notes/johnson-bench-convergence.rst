Testbench convergence
=====================

The first testbench ran the 32 start states as parallel counters with one
operating point. At tt the operating point failed for 32 counters in gmin and
source stepping, although one counter converged. The testbench now runs one
counter and sets its start state through the ``start`` parameter in a control
loop, so each of the 32 transients is small.

At ff (-40 °C) the operating point of a single counter failed with every node
at NaN, also with .ic on the floating nodes, a larger gmin or rshunt. It
converged at 25 °C with the same models. The transients therefore start with
``uic``. The start state is given on the flop outputs and the odd phases, the
precharged nodes start high and the output stacks start low, so that no output
moves before the first fdiv edge.

The transients also stopped at fdiv edges with a timestep too small. With a
pulse source through a kit inverter this happened at tt with a 4 ps step cap,
and at ff at the first edge of some start states with a 2 ps and a 1.9 ps cap,
also when the pulse was rounded by 1 kohm and 5 fF. fdiv now comes from a sine
source squared by two kit inverters ahead of the driver, so the source has no
breakpoints. A 1 fF load on fdiv sets its edges near 30 ps at tt. With the sine
source and the 1.9 ps cap, ff still stalled at start 1 on the node between the
squaring inverters, and only when the period had been set through alterparam,
so the stall depends on the exact step sequence. The cap was then 1.3 ps, and it is now 0.99 ps, since
every transistor transient runs at a maximum step of 1 ps or less. The bench runs through at ff with it
(10 edges to the legal cycle at the most, no count error, fmax 15.9 GHz). Every transient must reach its
stop time, or the testbench prints no figures.

Every run named here simulates the schematic.
