Fastest band too slow at ss
===========================

With the fastest band placed at 7.8 GHz at tt, the fastest band at ss reached only 5.2 GHz, short of the
specification's 5.4 GHz (scratch deck of the ring at ss, schematic, first cut before junction areas). The
ring is about a third slower at ss (0.665 V, 125 °C, cfactor 1.1) than at tt and 40% to 50% faster at ff,
a wider spread than the range plan allowed for.

The fixed load and the unit capacitor were reduced, which met the row at the first cut (revision cf2546a).
The table has since been placed again twice, for junction capacitance and for mismatch, and its present
placement and figures are in Ring oscillator (Band placement, Results).
