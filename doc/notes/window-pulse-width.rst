Window decision pulse too short for the lower comparator
========================================================

The first decision pulse came from a delay stage loaded by 3 fF and lasted from 22 to 77 ps after the
reference edge at tt. The upper comparator (nmos input) resolved 1 mV within it. The lower comparator
(pmos input, at 0.29 V) did not resolve 1 or 3 mV below its tap before the pulse ended, so its outputs
were reset at about 0.44 and 0.23 V and the latch kept below low. Only a 10 mV overdrive set it (probe
deck with vhold held through 10 kΩ on 100 fF, tt, schematic, 2-fin comparators).

The pmos pair works at 0.41 V of source-gate voltage, so it starts the regeneration with less current than
the nmos pair. The delay stage's load was raised to 8 fF. With this pulse and the buffered latches of
"Window comparator hysteresis from the latch load", both comparators resolved 0.5 mV in the same probe
deck at tt (recorded at revision 6c1da0a). The present block, with its pulse buffers, opens the pulse 40
ps and closes it 156 ps after the edge at tt, still inside the sampler's 299 ps track window (Window
comparators, Decision pulse and kickback). The delay load is in ``spice/window.sp``.
