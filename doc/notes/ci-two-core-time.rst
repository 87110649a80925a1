CI over 90 minutes on two cores
===============================

The two-core CI run of revision 2214210 (``.ci/run`` on a clean clone under ``taskset -c 0,1``) passed the
whole sign-off but took 6191 s of wall time, against the 5400 s that a two-core machine allows. The spec group
took 4674 s and the faults check 1471 s.

The loop bench is most of it, at 1893, 1931 and 2025 s of CPU at tt, ss and ff. Each corner begins by
measuring the whole blocks record (band table, detector and tuning runs), about 500 s, which the blocks bench
also measures at the same corner. The planted hold-capacitor fault reruns the blocks bench at three corners,
another 1800 s or so. The loop bench's corners took 6 to 11% more CPU than in the eight-core run of revision
8ec26f2, where the machine was otherwise idle; in the two-core run two benches of two ngspice runs each
shared the two cores. The cause of that difference was not isolated by a run.

No attempt at the bench's cost is recorded yet. The remeasured record is the first place to look, since it
repeats work without adding a figure. The item stands in ``signoff/pending`` (``ci_two_core_time``).
