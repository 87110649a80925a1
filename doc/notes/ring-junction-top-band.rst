Fastest band with the junction estimate doubled
===============================================

The half-power ring, with every width, the fixed load and the bank of the first cut halved (42 fF fixed load,
6 fF unit), met its rows with the junction estimate as drawn. Band 31 at vhi at ss ran 5.80 GHz, band 0 at
vlo at ff 3.91 GHz, and the largest step at ss was 5.69% (ring deck at tt, ss and ff, revision 08ecdfa,
schematic). With every junction area and perimeter doubled, band 31 at vhi at ss fell to 5.37 GHz, under the
5.4 GHz that the band placement asks for in that case (scratch run of the ring deck's tuning chain with
junction_scale 2, same revision).

The device and plate junctions are about 8% of the stage load when every switch is open, and far less of it
when the bank is closed, so the doubled estimate moves the top of the table and hardly its bottom. The top
band was raised with a smaller fixed load and the unit was narrowed to hold the steps, in scratch runs of
the same chain at ss:

.. list-table::
   :header-rows: 1

   * - Fixed load, unit
     - Band 31 at vhi, ss, 2x (GHz)
     - Largest step at ss, 1x
   * - 42 fF, 6 fF
     - 5.372
     - 5.69% (bands 27 to 28)
   * - 39 fF, 6 fF
     - 5.579
     - 5.85% (bands 27 to 28)
   * - 39 fF, 5.8 fF
     - 5.580
     - 5.71% (bands 27 to 28)

The last is kept (revision 0a14c5e). Its figures at every corner, under mismatch and with the doubled
estimate are in Ring oscillator (Results) and the Junction report.
