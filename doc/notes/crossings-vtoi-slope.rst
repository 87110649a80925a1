Tuning slope at the fast crossing with slow passives
====================================================

At ff_slow_passives (ff devices, -40 C, 0.735 V, rfactor 1.2, cfactor 1.1) the chain of bias block,
V-to-I converter and ring misses its linearity window. ``benches/vtoi_ring.sp`` gives a worst slope
deviation of 30.1% at trim 16, against the ±25% in which the window is met, on band 11. The same deck gives
15.1% at ff_hot_low and 19.1% at the ff corner. The run is in ``build/crossings/ff_slow_passives/vtoi_ring``
(schematic, ``make crossings``).

.. list-table:: Trim 16, schematic
   :header-rows: 1

   * - Figure
     - ff corner
     - ff_hot_low
     - ff_slow_passives
   * - Band
     - 1
     - 14
     - 11
   * - Slope at vlo / vref / vhi (GHz/V)
     - 3.30 / 3.10 / 2.60
     - 2.30 / 2.50 / 2.12
     - 3.92 / 4.62 / 3.69
   * - Frequency at vlo / vref / vhi (GHz)
     - 4.65 / 5.00 / 5.39
     - 4.70 / 4.97 / 5.25
     - 4.58 / 5.05 / 5.63
   * - Worst deviation
     - 19.1%
     - 15.1%
     - 30.1%

The slope at vref is half as large again as at the ff corner, and both ends lie 15% to 20% under it, so the
worst point lies inside the window. The blocks bench at the same crossing measures the same slope at vref
(4.63 GHz/V) and its calibration lowers the trim to 12. The loop then still meets every specification
row there (bandwidth 16.1 to 18.0 MHz, peaking 1.09 dB, model), so the miss costs margin and not a row.

The cause has not been isolated. The curve's shape at trim 16 was matched at the sign-off corners, where
resistors and devices move together, while here the resistors are 20% high on fast devices, so the centre
current, the degeneration and the ring's band all move apart from one another. The deck reruns at this
crossing with::

    python3 benches/deck.py benches/vtoi_ring.sp --corner ff --rfactor 1.2 --cfactor 1.1

The fix belongs in the V-to-I converter, whose curve has to hold its shape with the passives and the devices
at opposite ends of their ranges.
