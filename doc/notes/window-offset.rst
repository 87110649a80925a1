Window comparator offset
========================

The window comparators were sized for a small kick onto the held node, with 2-fin slvt input pairs and
1-fin latch devices. Their trip points were measured over threshold mismatch by ``make window-offset``
(``benches/window_offset.py``): every device of the block gets a ``delvtrand`` drawn with 25 mV for one fin,
scaled as one over the root of its fin count, and the held node is ramped by 2 mV a cycle through each tap.

.. list-table:: Trip point minus tap, 8 seeds at tt (schematic, 3314 s of CPU)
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

The cause is the input pair's size. The fix is wider input pairs and latch devices, for example 16 fins on
each input for about a third of the spread, with the pulse driver and tails scaled to match. That raises the
kick onto C2 about eightfold, so the window deck and the loop's spur must be run again. The fix is not made
yet, and ``window_offset`` stands in ``signoff/pending``.
