Peaking at the fast crossing with slow passives
===============================================

At ff_slow_passives (ff devices, -40 C, 0.735 V, rfactor 1.2, cfactor 1.1) the loop model's peaking at N = 17
is 2.08 dB, against at most 2 dB, with a bandwidth of 19.75 MHz (blocks bench at the crossing, ``make
crossings``, revision 4f18abd). The gain trim ends at code 9 there. The proportional trim of the earlier logic
(96-cycle counts) ended at code 6 on the same record and gave 0.64 dB.

The likely cause is the trim's upper-side step factor, which was not isolated by a run. It stretches a rising step by 3/2 to follow a half window that
grows as about s^0.7 on the blocks records of the sign-off corners. At this crossing the V-to-I's local slope at
trim 16 departs 36.7% from its value at vref (``vtoi_slope_crossing``), so the half window grows faster with the
code than the factor assumes, and the step overshoots. At N = 15 and 16 the same record ends at trim 4 with
0.09 dB.

No fix has been tried yet. A V-to-I whose slope holds its window at this crossing would take the cause away,
and the trim's factors could instead be chosen from the measured half window at two codes. The finding stands in
``signoff/pending`` as ``crossing_peaking``.
