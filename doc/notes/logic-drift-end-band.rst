Step pending at band 0 after calibration at ff, N = 15
======================================================

At ff and N = 15 the calibration keeps band 0, and the loop locks with the
held voltage at −0.103 VDD from vmid, beyond the lower comparator tap at
−0.09 VDD. STATUS therefore shows step pending from the 32nd cycle after lock,
and no slower band is left to step to. The figure comes from the logic bench
(case ``lock_15_ff``, model plant on ``tests/cases/blocks_ff.json``, which the
blocks bench measured on the schematic). Lock and ``cal_fail`` are unaffected,
because the band error of 4.4% at vref is inside the fine window.

The cause is the band coverage of the ring at ff. Band 0 at trim 15 runs at
4.89 GHz at vref against the 4.69 GHz target, so the lock point must sit low
in the fine range. The logic behaves as intended at the end band and holds
step pending there. The fix belongs to the ring, whose slowest band at ff must
reach 4.69 GHz with the held voltage inside the window. A ring that warms from
−40 °C slows and moves the lock point back toward vmid, which clears the flag,
but a rise in supply has no band left to absorb it.
