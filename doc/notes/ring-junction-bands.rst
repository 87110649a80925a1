Band table after junction capacitance
=====================================

Once every device carried its junction areas and perimeters, the ring slowed, and most at its fast end, where the device and plate capacitance is the largest share of the stage load. With the 96 fF fixed load and the 10 fF unit, band 31 at vhi ran 5.30 GHz at ss, under the 5.4 GHz of the ring_high row, while band 0 at vlo ran 4.45 GHz at ff (scratch runs of the ring bench's tuning chain, ``/tmp/sigwren-ring/quick/base_ss`` and ``base_ff``, schematic).

A first re-placement cut the fixed load to 82 fF and raised the unit to 11 fF with 16 switch fins per unit. The nominal ends then met their aims (5.77 GHz at ss and 4.27 GHz at ff), but band 0 at vlo at ff reached 4.71 GHz on the worst of 16 seeds, over the 4.6875 GHz of the reach_band0_vlo row (reach bench, run ``/tmp/sigwren-ring/reach1``, schematic). The spread under mismatch is 6.1% one sigma at ff and 0.9% at ss (run ``/tmp/sigwren-ring/reach2``), so the table has to sit lower than a placement that balances the nominal ends. A wider unit alone would have pushed the largest step at ss past 5.8%.

The switches were then narrowed from 15 to 12 slvt fins per 12 fF. The slower switch (about 7.5 ps) lets a closed bank add a little less than its full capacitance when the ring runs fast, so the steps at the fast end shrink, and the open plates load the stage less. The largest step at ss fell from 5.5% to 4.9% for nearly the same unit (11 fF against 11.25 fF, scratch runs ``/tmp/sigwren-ring/quick/v2_ss`` and ``v4_ss``, schematic), and this headroom was spent on a 12 fF unit with an 84 fF fixed load. Band 0 at vlo at ff then reaches 4.51 GHz on the worst seed (run ``/tmp/sigwren-ring/reach3``) and band 31 at vhi at ss 5.68 GHz (run ``/tmp/sigwren-ring/reach4``), both schematic.
