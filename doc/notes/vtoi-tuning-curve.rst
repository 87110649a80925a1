V-to-I tuning curve
===================

The ring's frequency compresses with its starving current. The starving devices are wide, so at high
current they leave the stage delay to the inverter, while at low current they set it. Through a linear
V-to-I the local slope of the chosen band therefore fell by more than three to one across the fine window,
and a gain trim measured on one half of the window, or one straight gain in the model, set the loop gain
well off at the lock point.

Design
------

Each input of the degenerated pair has an undegenerated rvt nmos (11 fins, 40 nm) beside it, with its gate
on the same input (vhold or vref) and its drain on the same load diode. Its current rises close to
exponentially below vref and more slowly above, so the difference of the two sides grows faster toward
vhi and the transfer expands where the ring compresses. The two devices see vhold and vref, so the added
term is zero at vhold = vref. It passes the trim legs together with the linear part, which keeps the
centre frequency independent of the trim code. The degeneration resistor was raised to 8 kOhm to hold the
gain at vref near its former value (120 uS at tt, trim 16).

Two further changes came out of the same work:

- The input devices were doubled to 256 fins. With 128 fins the input's gate-source voltage at vlo at ff
  pulled the pair's source down to about 60 mV, the tail neared the edge of saturation, and the pair's own slope rose at
  the bottom of the window, where the ring is already steepest.
- The expansion devices draw current from vhold whether the block is enabled or not. With no switch the
  disabled block drew 39.8 uA at tt (``benches/vtoi.sp``, off_supply_na, schematic), so each device has
  an enable switch in its source, and the disabled block now draws 1.0 uA at tt.

Measurement
-----------

``benches/vtoi_ring.sp`` runs the chain of bias block, V-to-I and ring, with the ladder's vref tap, the
output buffer's first inverter (2 fins) on out and the prescaler on div. The band is chosen at vref and
trim 16 as the calibration chooses it (binary search toward 5 GHz, then the faster neighbour if nearer).
At trims 8, 16 and 31 the deck reads the frequency at 11 points of the window (vref ± 0.175·VDD, spacing
0.035·VDD), each over 12 cycles after 4 of start-up at a 1 ps step, and takes the local slope from a
parabola through each point and its neighbours, one-sided at the ends. The worst deviation is the largest
departure of any point's slope from the slope at vref. The window is met when it stays within ±25% at
trim 16.

Results
-------

Trim 16, schematic. The present netlist ran in ``build/vtoi/vtoi_ring_CORNER`` and the previous one in
``build/vtoi/before/vtoi_ring_CORNER``. With the present bias block the previous netlist found no operating
point at ff for the deck's first reading, so its ff row comes from the slope table of an earlier run of the
same deck (``build/vtoi/before/ring_ff``, tuning_t16.txt).

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Slope at vlo / vref / vhi, before
     - Worst deviation, before
     - Slope at vlo / vref / vhi, after
     - Worst deviation, after
   * - tt, 19
     - 5.76 / 2.80 / 1.68 GHz/V
     - 106%
     - 2.82 / 2.74 / 2.52 GHz/V
     - 13.2%
   * - ss, 29
     - 4.21 / 2.43 / 1.47 GHz/V
     - 74%
     - 2.36 / 2.41 / 2.10 GHz/V
     - 12.9%
   * - ff, 1
     - 7.08 / 2.97 / 1.72 GHz/V
     - 138%
     - 3.30 / 3.10 / 2.60 GHz/V
     - 19.1%

The frequency at vlo, vref and vhi is 4.63 / 4.94 / 5.28 GHz at tt, 4.63 / 4.90 / 5.17 GHz at ss and
4.65 / 5.00 / 5.39 GHz at ff. The worst point at ff lies 0.105·VDD below vref, where the expansion term has
not yet taken over from the linear part.

The expansion depends on vhold − vref alone, while the ring's compression depends on the current, so the
match holds only near trim 16. At trim 8 the worst deviation is 24.9%, 21.2% and 31.4% (tt, ss, ff). At
trim 31 the current at vlo falls to 22 to 39 uA, where the slope rises to 9 to 11 GHz/V at tt and ff, and
the worst deviation is 73%, 49% and 87%. Away from trim 16 the model must take the measured curve at the
trim code in use.

The expansion devices are only 11 fins, so their threshold mismatch (7.5 mV sigma) is now the largest offset
between the two sides at vref. The expansion term carries about half of the gain at vref (58 of 120 uS at tt,
from ``benches/vtoi.sp`` with the devices cut to one fin), so by hand one sigma moves the centre current by
about 0.9% at trim 16 and the frequency by about 0.2%, against none at trim 0.
