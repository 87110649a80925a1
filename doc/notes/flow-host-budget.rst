Register read path budget
=========================

The first constraint gave the host half of the reference period on each side of the register port (input and
output delays of 1600 ps). ``rdata`` is combinational from ``addr``, so that path was left no time at all, and the
first routed run ended with -218 ps of setup slack at the slow corner from ``addr[1]`` to ``rdata[0]`` (final
report of the flow, routed layout with extracted parasitics, both corners in one session).

The host now keeps a third of the period on each side (1070 ps) in ``flow/constraint.sdc``, and the read path gets
the middle third (Logic flow, Constraint). ``rdata`` then had 718 ps of setup slack at the slow corner (flow bench
of revision 650031f, routed layout with extracted parasitics).
