Prescaler timestep abort
========================

The prescaler deck aborted with "timestep too small" at 2.5 GHz. With the maximum step at period / 60
(6.67 ps) this happened at tt and ff, and with a 2 ps cap at tt, ss and ff (schematic). The circuit was
quiet at the abort. With the 2 ps cap at tt the step had stayed at exactly 2 ps up to a clock breakpoint
at 16.6 ns (41.5 periods). Two time points a tiny fraction of a femtosecond apart were written there, and
the next steps were cut below the simulator's minimum. Gear integration failed at the same point.

The cap was first set to 1.9 ps, which is not commensurate with the 15 ps edges and the half periods of
the bench clock, and every run then completed at tt, ss and ff. Every transistor transient now runs at a
maximum step of 1 ps or less, after a 3.93 ps step let one failed Newton iteration turn every node of the
ff loop run into NaN (design review, L1). The deck's cap is 0.99 ps, which is off the picosecond grid for
the same reason, and the deck runs through at every corner with it. Other decks that drive ASAP7 devices
from pulse sources with a round maximum step can hit the same abort. The cap lives in
``decks/prescaler.sp``.
