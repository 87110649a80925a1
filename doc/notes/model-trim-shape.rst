Tuning model across trims
=========================

The first oscillator model pooled the tuning record's three trims on one axis, x = s (vhold − vref) with
s = trim/16, as the V-to-I's I = I_center + s Gm (vhold − vref) suggests, and fitted one cubic to all of them. On
the tt blocks record it missed the measured points by up to 2.5%, a third of the fine window (blocks bench,
schematic, model on that record). The trims do not share one shape. From vlo to vhi the local slope of band 19
rises from 1.16 to 2.02 GHz/V at trim 8 and falls from 7.96 to 3.87 GHz/V at trim 31, so the V-to-I's gain is not
a pure scale of one transfer curve.

The model now fits a cubic in vhold at each measured trim and takes a quadratic in the trim code through the
three (``model/oscillator.py``, Loop model, Oscillator). It met the same record within 0.3%, the scatter of the
points about the cubics, and it still gives a frequency at vref that no trim moves, because the record's three
curves cross there.
