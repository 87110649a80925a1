Junction scale overridden by the rule's own default
===================================================

A run with the junction estimate doubled (``signoff sim ... --at junction_scale=2``) gave the figures of the
estimate as drawn. The benches put ``spice/junction.sp`` after the corner's header, and in ngspice the last
``.param`` of a name wins, so the rule's default of 1 replaced the scale that the header set. A run of the
settle bench at tt read a settle fraction of 0.81375 with and without the doubled scale.

The rule now goes ahead of the corner's header in ``measure/runs.py`` and ``measure/deck.py``, and
``measure.deck`` takes ``--param junction_scale=2``. The same settle run then read 0.81626 at 2x and still
0.81375 at 1x, and every specification row of the eight-core CI run of revision 8ec26f2 read as before.
``tests/measure/test_deck.py`` holds a resistor set by the rule to its value at both scales.
