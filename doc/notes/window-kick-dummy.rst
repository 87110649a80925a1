Held kick of the wide window comparators
========================================

Widening the comparators for offset first scaled every comparator device eightfold (16-fin input pairs,
8-fin latches, loads and resets) behind a buffered pulse. The held kick at tt rose from 0.032 and 0.031 mV
to 0.215 and 0.264 mV on the upper and lower sweep, against the 0.1 mV that the crossing rule allows
(``python3 benches/deck.py benches/window.sp --corner tt`` on a working copy of the block, schematic).

A run that wrote the held node of the window sweep and its twin showed that the kick was not left by a fast
edge. The difference was flat over the hold phase and grew with vhold, from 0.056 mV at 0.388 V to 0.20 mV at
0.435 V, which is the residue still on C2 when the sampler's switch opens. The wide pair takes channel charge
from vhold while it evaluates and gives it back at the reset, and the sampler does not sample that charge out
again before the end of its track window. Holding each tail at its rail in the hold phase, so that the pair
has no channel while the switch is open, changed the kick only to 0.200 and 0.245 mV.

Each comparator now has a dummy device of the input's type, flavour and size on vhold, with drain and source
on the comparator's own pulse. Its channel is there in the hold phase and is gone while the pulse is high,
so it gives back what the input takes at each edge, and its overlap capacitance swings against the input's.
With the tails held at their rails and the dummies in place, the held kick of the eightfold sizes fell to
0.047 and 0.048 mV at tt. The ratio is best at one. With 24-fin upper and 32-fin lower pairs at ff, dummies
of 0.75, 1 and 1.25 times the input gave 0.083, 0.083 and 0.146 mV on the upper sweep and 0.250, 0.110 and
0.402 mV on the lower one. A shorter pulse (6 fF of delay load) with 8-fin tail resets gave 0.094 and
0.129 mV. All of these runs were on working copies of the block at ff, schematic.

The pair sizes were therefore brought down to 20 fins (upper) and 24 fins (lower), which the offset study
still allows (see "Window comparator offset"). The held kick of the kept block is given in "Window
comparators".
