Window decision pulse too short for the lower comparator
========================================================

The first decision pulse came from a delay stage loaded by 3 fF and lasted from 22 to 77 ps after
the reference edge at tt. The upper comparator (nmos input) resolved 1 mV within it. The lower
comparator (pmos input, at 0.29 V) did not resolve 1 or 3 mV below its tap before the pulse ended,
so its outputs were reset at about 0.44 and 0.23 V and the latch kept below low. Only a 10 mV
overdrive set it (probe deck with vhold held through 10 kOhm on 100 fF, tt, schematic).

The pmos pair works at 0.41 V of source-gate voltage, so it starts the regeneration with less current
than the nmos pair. The delay stage's load was raised to 8 fF, which gives a pulse from 20 to 129 ps
at tt, still well inside the track window (18 to 310 ps). With this pulse and the buffered latches
described in "Window comparator hysteresis from the latch load", both comparators resolve 0.5 mV
(same probe deck, tt, schematic). The reset now comes later in the track window, and the kick left on
vhold in the hold phase stays under 0.03 mV at tt (window bench, tt, schematic).
