Closed loop starting on the DN side
===================================

The first closed-loop run at tt closed the loop with the divider already running and the reference started at the
wanted phase (loop bench, schematic). The PFD had seen divider edges with no reference edge, so DN was high when
the first reference edge arrived. That edge only reset the PFD, and from then on each divider edge came first in
its cycle. The detector read the feedback as leading, UP stayed at the reset glitch, and the PWM sat at 0% duty.
Because only UP drives the filter, the loop then pulls the ring to the bottom of its fine range until the divider
edges wrap past the reference edges, which takes many cycles and is not the phase step that the bench applies.

The loop bench now starts the reference well before the divider's reset is released, so the last event that the
PFD sees before the first divider edge is a reference edge, and it fails unless the first three divider edges
fall one to a reference cycle (``reference_start`` in ``benches/loop_bench.py``, Testbenches, Loop bench). The same
rule binds the start-up sequencer: at loop close the divider must leave reset after a reference edge, with no
divider edge in between. The PFD's ``early`` output reads 1 in the wrong pattern, so the logic can detect it.
