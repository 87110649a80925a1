Drift bench past its time-out on a slower machine
=================================================

The drift bench was given 5 minutes, from the 61 s of CPU it took in the two-core CI run of revision c314188.
In the two-core run of ``.ci/run`` on a clean clone of revision 754a58d (``taskset -c 0,1``) it printed nothing
within its time-out, so ``drift_lock`` had no figure and the spec group ended in error with 23 of 24 rows. Every
other row gave the figure of the c314188 run.

The machine of that run is about three times slower than that of the c314188 run: the blocks bench at tt took
1145 s of CPU there against 384 s, and the loop bench 3897 and 3840 s at tt and ss against 1317 and 1309 s. The
drift bench also shared the two cores with the loop bench's transistor runs. Nothing in the bench had changed
but its path.

The bench's time-out is now 20 minutes, as the logic bench's, in ``signoff/sigwren.toml``. The bench itself was
not changed.
