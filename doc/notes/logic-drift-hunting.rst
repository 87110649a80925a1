Drift tracking hunting on a carry-error bank
============================================

Drift tracking stepped the band in whichever direction the window comparators asked for. On a bank where one
band is slower than the band below it, the step past that band lands beyond the opposite tap, so the next 32
cycles outside stepped the band back, and the loop hunted between the two bands.

The case is the tt blocks record with band 20 set to 0.997 of band 19, every band scaled so that band 20 meets
5 GHz at vref, and the ring slowed by 0.005% a cycle after lock with step enable set until the first step.
Calibration keeps band 19, the ring's slowing steps it to 20 and then to 21, and band 21 lands at 0.273 V, under
the lower tap at 0.287 V. With the ring then held still, the logic of revision 777b609 took 59 band steps in the
2600 cycles after the first (twin driving the model plant in Python). Each step moves the output phase by about
2 rad at the reference.

The fix keeps the direction of the last step in ``rtl/sigwren_logic.sv`` and its twin. A step the other way waits
until the held voltage has read inside both taps for 64 consecutive cycles since that step, and until then STATUS
shows step pending (Calibration logic, Drift tracking). The settling after the step to band 21 spends 7 cycles
inside the window on its way to the lower tap, well short of 64. With the fix, the logic bench case
``drift_carry_error`` (revision 520fa28) takes the two steps upward and then holds band 21 with step pending for
the 2600 cycles, locked. The case ``drift_reversal`` shows that a real reversal is still taken once the lock point
has settled inside the window.
