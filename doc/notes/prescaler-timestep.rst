Prescaler timestep abort
========================

The prescaler testbench aborted with "timestep too small" at 2.5 GHz. With the maximum step
at period / 60 (6.67 ps) this happened at tt and ff, and with a 2 ps cap at tt, ss and ff. The
circuit was quiet at the abort. With the 2 ps cap at tt, the step had stayed at exactly 2 ps
up to a clock breakpoint at 16.6 ns (41.5 periods), two time points a tiny fraction of a
femtosecond apart were written there, and the next steps were cut below the simulator's
minimum. Gear integration failed at the same point.

The cap is now 1.9 ps, which is not commensurate with the 15 ps edges and the half periods of
the bench clock. Every run of the bench completes at tt, ss and ff with it. Other decks that
drive ASAP7 devices from PULSE sources with a round maximum step can hit the same abort.

Every transistor transient now runs at a maximum step of 1 ps or less, after a 3.93 ps step let one failed
Newton iteration turn every node of the ff loop run into NaN. The cap here is 0.99 ps, and the bench runs
through at ff with it (ratio 2 and 3 up to 9 GHz, fmax 26 GHz).

Every run named here simulates the schematic.
