Duty bench on the first cut's band table
========================================

The duty bench takes its band, trim and lock voltage from the committed blocks record of its corner
(``tests/cases/blocks_ss.json``), which the blocks bench measured on the first-cut ring. On the half-power
ring placed for the doubled junction estimate (39 fF fixed load, 5.8 fF unit) the same band and lock voltage
give 5.15 GHz at ss, more than 3% off 5 GHz, and the bench stops as it should before any seed is run
(``signoff sim signoff/sigwren.toml duty``, revision 0a14c5e, schematic). The duty rows therefore have no
figure on this ring, at 1x or with the junction estimate doubled.

The ring is not at fault. The records must be made again by ``make tables`` once the V-to-I's output copies
are halved to match the ring, since both move the band table and the lock voltage. The drift bench and the
logic bench read committed records of the first cut too, while the blocks and loop benches measure the ring
as it is. Status: open.
