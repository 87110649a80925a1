Held kick of the wide window comparators
========================================

Widening the comparators for offset first scaled every comparator device eightfold (16-fin input pairs,
8-fin latches, loads and resets) behind a buffered pulse. The held kick at tt rose from 0.032 and 0.031 mV
to 0.215 and 0.264 mV on the upper and lower sweep, against the 0.1 mV that the crossing rule allows
(``make deck DECK=window CORNER=tt`` on a working copy of the block, schematic).

Cause
-----

A run that wrote the held node of the window sweep and its twin showed that the kick was not left by a
fast edge. The difference was flat over the hold phase and grew with vhold, from 0.056 mV at 0.388 V to
0.20 mV at 0.435 V, which is the residue still on C2 when the sampler's switch opens. The wide pair takes
channel charge from vhold while it evaluates and gives it back at the reset, and the sampler does not
sample that charge out again before the end of its track window.

Attempts
--------

Every run below is on a working copy of the block (schematic).

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - Held kick, upper and lower sweep (mV)
   * - eightfold sizes, tails held at their rails in the hold phase
     - tt
     - 0.200, 0.245
   * - eightfold sizes, tails held, dummy inputs of the input's size
     - tt
     - 0.047, 0.048
   * - 24 and 32-fin pairs, dummies of 0.75 times the input
     - ff
     - 0.083, 0.250
   * - 24 and 32-fin pairs, dummies of 1 times the input
     - ff
     - 0.083, 0.110
   * - 24 and 32-fin pairs, dummies of 1.25 times the input
     - ff
     - 0.146, 0.402
   * - 24 and 32-fin pairs, shorter pulse (6 fF of delay load), 8-fin tail resets
     - ff
     - 0.094, 0.129

Holding the tails at their rails, so that the pair has no channel while the switch is open, did little by
itself. Each comparator now has a dummy device of the input's type, flavour and size on vhold, with drain
and source on the comparator's own pulse. Its channel is there in the hold phase and is gone while the
pulse is high, so it gives back what the input takes at each edge, and its overlap capacitance swings
against the input's. The ratio is best at one.

Fix
---

The tails are held at their rails, the dummies match their inputs, and the pair sizes were brought down to
20 fins (upper) and 24 fins (lower), which the offset study still allows (Window comparators, Offset). The
kept block leaves at most 0.089 mV at tt, ss and ff (Window comparators, Results). The block is
``spice/window.sp``.

At the crossing ff_hot_low (ff, 125 °C, 0.665 V, rfactor 0.8, cfactor 0.9) the lower comparator still
leaves 0.119 mV against 0.1 mV (``make crossings``, revision 78196c5, schematic). No attempt at the
crossing is recorded, and it stays open as ``window_kick_crossing`` in ``signoff/pending``.
