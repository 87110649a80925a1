Peaking at the fast crossing with slow passives
===============================================

At ff_slow_passives (ff devices, -40 C, 0.735 V, rfactor 1.2, cfactor 1.1) the loop model's peaking at N = 17 is
2.08 dB, against at most 2 dB, with a bandwidth of 19.75 MHz (blocks bench at the crossing, ``make crossings``,
revision 4f18abd, model on schematic measurements). The gain trim ends at code 9 there. The proportional trim of
the earlier logic (96-cycle counts) ended at code 6 on the same record and gave 0.64 dB. At N = 15 and 16 the same
record ends at trim 4 with 0.09 dB.

The cause was not isolated by a run. The trim's step factors are fitted to the half window of the sign-off
corners, which grows as about s^0.7 above vref and s^1.2 to s^1.5 below it (Calibration logic, Gain trim). At this
crossing the V-to-I's local slope at trim 16 departs 36.7% from its value at vref (``vtoi_slope_crossing``), so the
half window follows the code differently from what the factors assume, and the single step from 16 ends off its
aim. The step here lowers the code, so the upper side's 3/2 factor, which applies only to a rising step, does not
take part. Which side the trim measured was not recorded.

No fix has been tried. A V-to-I whose slope holds its window at this crossing would take the cause away, and the
trim could instead take its factor from the measured half window at two codes. The finding stands in
``signoff/pending`` as ``crossing_peaking``.
