Window comparator offset
========================

The first window comparators were sized for a small kick onto the held node, with 2-fin slvt input pairs
and 1-fin latch devices. Under threshold mismatch their trip points spread far beyond the 12 mV one sigma
asked for in Design review, window comparators.

Study
-----

``make window-offset`` (``benches/window_offset.py``) gives every device of the block a ``delvtrand``
drawn with 25 mV for one fin, scaled as one over the root of its fin count, from a generator seeded with
the seed number. Two copies of each seed's block sit behind a 1 kOhm, 100 fF hold node, one ramped up
through the upper tap and one down through the lower tap at 2 mV a reference cycle. The trip point is
the ramp's level where the decision last rises, and the offset is the trip point less the tap (0.59 or
0.41 VDD). The study prints each seed's offsets, the mean and sigma, the worst seed (largest offset either
way) and the inward seed (trip nearest vmid) of each comparator. With ``--record`` it writes them, in volts,
into ``tests/cases/window_offset.json`` for the drift model.

The first study ramped over ±70 mV in 70 cycles. The sized comparators need less, so the ramp now spans
±50 mV in 50 cycles at the same 2 mV a cycle, which is over four sigma at 12 mV one sigma and costs about
a third less CPU per seed.

Before
------

.. list-table:: Trip point minus tap, 2-fin input pairs, 8 seeds at tt (schematic, 3314 s of CPU)
   :header-rows: 1

   * - Comparator
     - Mean (mV)
     - One sigma (mV)
     - Worst seed (mV)
   * - upper
     - -11.7
     - 38.0
     - -69.7 (seed 4)
   * - lower
     - -11.7
     - 24.8
     - -53.9 (seed 6)

A tap lies 63 mV from vmid, and one band step moves the held node by about 74 mV (``make band-step`` at
ss), so an offset of this size can put a trip point near vmid. A part like seed 4 steps the band whenever
the lock point sits above vmid, and a step can land past the other comparator's trip point and step back.

Cause and fix
-------------

A 2-fin pair alone gives 25 mV one sigma, and the 1-fin latch and loads added about as much again to the
upper comparator. Every comparator device was widened, with the input pairs the widest, since the pair's
offset reaches the input undivided. The kick that the wider pairs put on vhold then broke the crossing
rule, and dummy input devices now cancel it (see "Held kick of the wide window comparators"). Three sizings
were run.

.. list-table::
   :header-rows: 1

   * - Sizing (upper, lower input pair fins)
     - One sigma, upper and lower (mV)
     - Held kick, upper and lower sweep (mV)
   * - 16, 16, all devices eightfold
     - 8.2, 11.3 (8 seeds at tt, 4 mV a cycle)
     - 0.215, 0.264 at tt
   * - 24, 32, with dummies
     - not run to the end
     - 0.083, 0.110 at ff
   * - 20, 24, with dummies (kept)
     - 8.3, 7.9 at tt, 8.8, 9.3 at ss
     - 0.081, 0.089 at ff

The first two rows come from working copies of the block. On the first sizing, a 32-fin lower pair with a
16-fin latch and loads brought the lower comparator to 7.6 mV over the same 8 seeds, so the kept sizing
gives the lower comparator the wider pair.

After
-----

.. list-table:: Trip point minus tap, sized comparators, seeds 1 to 16 (revision e5432c4, schematic)
   :header-rows: 1

   * - Corner, comparator
     - Mean (mV)
     - One sigma (mV)
     - Worst seed (mV)
     - Inward seed (mV)
   * - tt, upper
     - +1.3
     - 8.3
     - +14.2 (seed 14)
     - -11.9 (seed 9)
   * - tt, lower
     - +0.2
     - 7.9
     - -17.9 (seed 2)
     - +12.2 (seed 10)
   * - ss, upper
     - +1.6
     - 8.8
     - +16.2 (seed 13)
     - -11.9 (seed 9)
   * - ss, lower
     - +0.1
     - 9.3
     - -23.9 (seed 2)
     - +14.1 (seed 10)

The study took 2586 s of CPU at tt and 2508 s at ss (``make window-offset CORNER=tt`` and ``CORNER=ss``,
three runs at a time). Both comparators meet 12 mV one sigma at both corners. The trip nearest vmid over
all seeds lies 45.7 mV from it (lower, seed 10, ss) against 63 mV for a nominal part. The offsets are
quantized by the ramp's 2 mV a cycle.
