Johnson testbench convergence
=============================

The Johnson testbench stopped in three ways before it ran through at every corner. Every run named here
simulates the schematic.

* The first testbench ran the 32 start states as parallel counters with one operating point. At tt the
  operating point failed in gmin and source stepping, although one counter alone converged.
* At ff (−40 °C) the operating point of a single counter failed with every node at NaN, also with ``.ic``
  on the floating nodes, a larger gmin or rshunt. It converged at 25 °C with the same models.
* The transients stopped at fdiv edges with a timestep too small. With a pulse source through a bench
  inverter this happened at tt with a 4 ps step cap, and at ff at the first edge of some start states with
  a 2 ps and a 1.9 ps cap, also when the pulse was rounded by 1 kΩ and 5 fF. With a sine source and the
  1.9 ps cap, ff still stalled at start 1 on the node between the squaring inverters, and only when the
  period had been set through alterparam, so the stall depends on the exact step sequence.

Cause
-----

No cause was isolated for the operating-point failures. As in the PFD and prescaler decks, the likely
cause at ff is the flops' dynamic nodes, which only leakage defines at dc and which leak least at −40 °C.
The timestep stops came at clock edges and depended on the source's breakpoints and the exact step
sequence.

Fix
---

The testbench runs one counter and sets its start state through the ``start`` parameter in a control
loop, so each of the 32 transients is small. The transients start with ``uic``. The start state is given
on the flop outputs and the odd phases, the precharged nodes start high and the output stacks start low,
so that no output moves before the first fdiv edge. fdiv comes from a sine source squared by two bench
inverters ahead of the driver, so the source has no breakpoints, and 1 fF on fdiv sets its edges near
30 ps at tt. The step cap was 1.3 ps and is now 0.99 ps, since every transistor transient runs at a
maximum step of 1 ps or less. With it the deck runs through at ff with every check met. Every transient
must reach its stop time, or the deck prints no figures.

The fix lives in ``decks/johnson.sp`` and is described in Johnson counter (Testbench).
