Step pending at band 0 after calibration at ff, N = 15
======================================================

On the ff record of revision 02479f8 the calibration at N = 15 kept band 0, and the loop locked with the held
voltage at −0.103 VDD from vmid, beyond the lower comparator tap at −0.09 VDD. STATUS therefore showed step
pending from the 32nd cycle after lock, with no slower band left to step to (logic bench, case ``lock_15_ff``,
model plant on the ff blocks record, schematic measurements). Lock and ``cal_fail`` were unaffected, because the
band error of 4.4% at vref lay inside the fine window.

The cause was the band coverage of the ring at ff. Band 0 at trim 15 ran at 4.89 GHz at vref against the
4.69 GHz target, so the lock point had to sit low in the fine range. The logic behaves as intended at the end band
and holds step pending there (Calibration logic, Drift tracking), so no logic change was made. The fix belongs to
the ring, whose slowest band at ff must reach 4.69 GHz with the held voltage inside the window.

The bands were placed again for junction capacitance and mismatch. On the ff record of revision 78196c5 the
calibration at N = 15 keeps band 3 at trim 11 with the lock point at 0.354 V (Loop model, Results), above the
lower tap's trip of 0.3013 V at ff (window deck, revision e5432c4, schematic).
