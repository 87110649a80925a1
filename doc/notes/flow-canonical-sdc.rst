Flow constraint after synthesis
===============================

After synthesis the flow reads the constraint once and writes it back out with ``write_sdc`` (``1_synth.sdc``),
and every later step loads that copy, not ``flow/constraint.sdc``. In the first routed run the copy held the
clock, port delays, loads, exceptions and driving cells, but no ``set_timing_derate`` and no
``set_input_transition``. The repairs after synthesis therefore ran without the 5% derate and with ideal edges on
the clock and the analog inputs, while the sign-off timing read the full constraint.

The derate was moved to ``flow/derate.tcl``, which ``flow/config.mk`` names as the PRE hook of every step that
times the design and which the flow bench sources too. The input transitions were replaced by driving cells, which
the written copy keeps (Logic flow, Corners and Constraint).
