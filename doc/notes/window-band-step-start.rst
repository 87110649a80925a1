Band-step bench start point
===========================

The band-step bench must lock the loop at a band whose lock point lies outside a tap, and at ss no band
does so at the calibrated codes of the first band-step runs (band 29 locked at 0.369 V and band 30 at
0.278 V in the model, both inside 0.273 to 0.392 V).

The first run lowered the trim to 17, where the model put band 30 at 0.265 V, 7 mV under the lower tap. In
the transistor loop vhold was still rising through 0.274 V when the band stepped, so the lock point was not
outside the tap (first band-step run, ss, schematic). A lower trim also lowers the loop gain and enlarges
the lock point's move per band step, so it does not stand for a drift.

The bench now keeps the calibrated band and trim and runs the reference off frequency by the fraction that
the ring would have drifted, which moves the lock point as a drift does at the same loop gain. The second
run, with the 2-fin comparators, asked for a drift of 1.43%, where the model put band 30's lock point
15 mV under the tap (0.258 V). The transistor loop came to about 0.273 V, with vhold swinging from 0.254 to
0.275 V over 25 cycles before the step, and both comparators read low in the 6 cycles before it. After the
step to band 29 vhold settled at 0.347 V against the model's 0.346 V (second band-step run, ss,
schematic, recorded at revision 6c1da0a).

The model's lock point for band 30 was therefore about 15 mV under the transistor loop's at ss, while
band 29 agreed within 1 mV. The bench places the start 25 mV outside the tap in the model, picks the
neighbouring band that needs the least drift, and allows 30 reference cycles before the step. The rule
lives in ``studies/band_step.py`` (``make band-step``). The run on the present circuits is given in the
datasheet (Drift after calibration) and Window comparators (Band step in the loop).
