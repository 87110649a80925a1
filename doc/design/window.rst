Window comparators
==================

The window block compares the held voltage ``vhold`` with two taps at 0.59 and 0.41 of VDD (vmid ± 0.09
VDD) once a reference cycle and holds each decision until the next reference edge. The calibration logic
reads ``above`` and ``below`` on the reference clock and, while step enable is set, steps the band one code
toward the centre after 32 consecutive cycles outside the taps (datasheet, Registers).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - input
     - reference clock, one minimum inverter of load
   * - vhold
     - input
     - held voltage on C2, the gates of one input device and one dummy in each comparator
   * - above
     - output
     - high while vhold is above 0.59 VDD
   * - below
     - output
     - high while vhold is below 0.41 VDD
   * - vdd, vss
     - supply
     -

Taps
----

The block has its own string of 82, 36 and 82 kΩ (scaled by rfactor), which draws 3.5 µA at tt. Each
tap is decoupled by 500 fF, five times C2, so a tap moves less than vhold under a kick. The taps are set
by the string's ratio and therefore track VDD as vmid does.

Comparators
-----------

Each comparator is a StrongARM latch followed by two minimum inverters and an SR latch. The upper one has
an nmos input pair and the lower one a pmos pair, because 0.59 VDD leaves an nmos the larger overdrive and
0.41 VDD a pmos. The inverters give both outputs of the StrongARM the same load whatever the SR latch
holds. A latch loaded straight onto the outputs unbalances them toward the decision already held and acts
as hysteresis (note "Window comparator hysteresis from the latch load"). A nor latch follows the upper
comparator and a nand latch the lower one, and each drives its output through a 2-fin inverter.

The devices are sized for threshold mismatch (see Offset). The input pairs are the widest, since their
offset reaches the input undivided. The lower comparator has the wider pair because its pmos latch adds
more offset.

.. list-table::
   :header-rows: 1

   * - Device
     - Upper (fins)
     - Lower (fins)
   * - Input pair, slvt
     - 20
     - 24
   * - Tail
     - 16
     - 16
   * - Latch pair
     - 10
     - 12
   * - Cross-coupled load
     - 10
     - 12
   * - Resets of outputs and drains
     - 8
     - 8
   * - Tail reset
     - 4
     - 4
   * - Dummy input, slvt
     - 20
     - 24

Decision pulse and kickback
---------------------------

Charge that a comparator kicks onto vhold while the sampler holds stays on C2 until the next sample and
moves the ring's frequency within the cycle. Both comparators therefore evaluate and reset within a short
pulse that lies inside the sampler's track window, which opens with the same reference edge and lasts
195 to 456 ps from ff to ss (Sample-and-hold, Results). Every kick, at evaluation and at reset, then
lands while C2 is joined to C1 and is sampled again before the hold.

The pulse is the nor of the inverted reference and a delayed copy of it. The delay's first stage is a
1-fin slvt inverter loaded by 8 fF, the flavour of the sampler's delay line, so the pulse tracks the
track window over corners. Its width was set by the pmos comparator, which starts regeneration with less
current (note "Window decision pulse too short for the lower comparator"). The comparators load the pulse
with about 100 fins, so the nor drives a 4-fin inverter, a 16-fin inverter drives the upper comparator
and a 24-fin inverter after it drives the lower one. The reference input still sees one minimum inverter.

.. list-table:: Decision pulse after the rising edge of ref (block alone, vhold at mid-rail, schematic, revision e5432c4)
   :header-rows: 1

   * - Corner
     - Opens (ps)
     - Closes (ps)
   * - tt
     - 40
     - 156
   * - ss
     - 56
     - 237
   * - ff
     - 30
     - 105

The lower comparator's pulse comes 5 to 9 ps later than these times.

The nmos pair pulls vhold down when it evaluates and the pmos pair pushes it up, so the two kicks partly
cancel. The wide pairs take more channel charge from vhold than the sampler samples out again, so each
comparator has a dummy device of the input's type, flavour and size on vhold, with its drain and source on
the comparator's own pulse. The dummy's channel exists exactly while the input's does not, so it returns
at each edge what the input takes. Each tail is held at its rail between pulses, so that the input has no
channel while the sampler holds. The attempts that led to this arrangement are in the note "Held kick of
the wide window comparators". The outputs change once a cycle shortly after the reference edge and hold
for the rest of the cycle.

Testbench
---------

``decks/window.sp`` sweeps vhold through the real ladder, filter and sampler across each tap at 1.52 mV a
cycle, out of the window and back. Each crossing is placed midway between the held voltages at the two
reference edges around the output's change, so it is resolved to ±0.76 mV. The trip point is the mean of
the two crossings, and the offset is the trip point less the block's own tap. The hysteresis is the
crossing on the way out less the crossing on the way back, measured away from vmid, so it is positive when
a comparator favours the decision it holds. The delay runs from the reference edge to the output's
mid-rail crossing at an overdrive under one sweep step. The kickback is the held voltage less that of a
twin sampler without the window block, over the whole cycle (peak) and from 1 ns after the edge to the
next edge (held). The V-to-I converter is left off vhold, so the kick in the top level is smaller. The
deck sets ``rshunt`` for the same reason as the sampler's deck (note "Sampler bench operating point").

The held kick must stay under 0.1 mV, a tenth of the 1 mV held-node ripple that the spur budget allows,
and each decision must be made within the reference cycle.

Results
-------

.. list-table:: Window deck, schematic with cwire on every local net (``make deck DECK=window CORNER=X``, revision e5432c4)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Upper trip point (V)
     - 0.4139
     - 0.3933
     - 0.4343
   * - Upper offset (mV)
     - +0.87
     - +1.00
     - +0.66
   * - Upper hysteresis (mV)
     - −1.52
     - −0.67
     - +0.41
   * - Upper delay, rising and falling (ps)
     - 116, 134
     - 155, 184
     - 80, 94
   * - Lower trip point (V)
     - 0.2892
     - 0.2747
     - 0.3029
   * - Lower offset (mV)
     - +2.15
     - +2.05
     - +1.58
   * - Lower hysteresis (mV)
     - −1.37
     - −0.47
     - −1.00
   * - Lower delay, rising and falling (ps)
     - 152, 120
     - 200, 165
     - 102, 93
   * - Kickback peak, upper and lower sweep (mV)
     - 3.44, 3.11
     - 2.54, 2.60
     - 4.74, 3.99
   * - Kickback held, upper and lower sweep (mV)
     - 0.067, 0.071
     - 0.055, 0.058
     - 0.081, 0.089
   * - Supply current (µA)
     - 12.9
     - 11.6
     - 15.0

The peak kick comes at evaluation, while C2 is joined to C1, and is sampled out again. It disturbs the
comparison itself a little, which leaves the lower trip about 2 mV above its tap and up to 1.5 mV of
hysteresis, both small against the spread from mismatch. The comparators with 2-fin input pairs
(revision 777b609) gave offsets within 0.51 mV, a held kick of 0.015 to 0.057 mV, delays up to 257 ps
(lower, rising, ss) and 6.4 to 8.2 µA on the same deck. The sized comparators shorten the slowest delay
to 200 ps and draw about 1.8 times the current.

At the crossing ff_hot_low the lower comparator leaves more held kick than the 0.1 mV limit (verification
report, Crossings). It is open as ``window_kick_crossing`` in ``signoff/pending``.

Offset
------

The design review (R6) asks for at most 12 mV of trip offset one sigma over at least 16 seeds. A tap lies
63 mV from vmid, and a comparator whose trip falls near vmid would step the band while the loop is locked
at the centre.

``make window-offset`` (``studies/window_offset.py``) gives every device of the block a ``delvtrand``
drawn with 25 mV for one fin, scaled as one over the root of its fin count, from a generator seeded with
the seed number. Two copies of each seed's block sit behind a 1 kΩ, 100 fF hold node. One is ramped up
through the upper tap and one down through the lower tap, ±50 mV in 50 cycles at 2 mV a reference cycle,
which is over four sigma at 12 mV. The trip point is the ramp's level where the decision last rises, and
the offset is the trip point less the tap (0.59 or 0.41 VDD). The study prints each seed's offsets, the
mean and sigma, the worst seed (largest offset either way) and the inward seed (trip nearest vmid) of each
comparator. With ``--record`` it writes them, in volts, into ``tests/cases/window_offset.json``, from which
the drift bench takes the trip points of the worst seeds.

The first comparators had 2-fin input pairs and 1-fin latch devices. Over 8 seeds at tt their trip points
spread by 38.0 mV (upper) and 24.8 mV (lower) one sigma, with a mean of −11.7 mV on both and seed 4 putting
the upper trip 69.7 mV low (``make window-offset``, ramp of ±70 mV, schematic, 3314 s of CPU). A 2-fin pair
alone gives 25 mV one sigma, and the 1-fin latch and loads added about as much again to the upper
comparator. Scaling every device eightfold (16-fin pairs) gave 8.2 and 11.3 mV over the same 8 seeds at
4 mV a cycle, and a 32-fin lower pair with a 16-fin latch and loads brought the lower comparator to 7.6 mV
(working copies of the block, schematic). The kept sizes are bounded by the held kick.

.. list-table:: Trip point less tap, seeds 1 to 16 (``make window-offset``, revision e5432c4, schematic)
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
     - −11.9 (seed 9)
   * - tt, lower
     - +0.2
     - 7.9
     - −17.9 (seed 2)
     - +12.2 (seed 10)
   * - ss, upper
     - +1.6
     - 8.8
     - +16.2 (seed 13)
     - −11.9 (seed 9)
   * - ss, lower
     - +0.1
     - 9.3
     - −23.9 (seed 2)
     - +14.1 (seed 10)

Both comparators meet 12 mV one sigma at both corners. The trip nearest vmid over all seeds lies 45.7 mV
from it (lower, seed 10, ss) against 63 mV for a nominal part. The offsets are quantized by the ramp's
2 mV a cycle. The study took 2586 s of CPU at tt and 2508 s at ss (``make window-offset CORNER=tt`` and
``CORNER=ss``, three runs at a time).

Band step in the loop
---------------------

The band-step bench (``make band-step``) runs the whole IP on transistors at ss, where the band step is
largest and the detector gain lowest, with the window block of the top level on the top level's vhold. Its
run of revision c314188 is given in the datasheet (Drift after calibration). The same run moves the
divided edge from 77.86 to 45.64% of a period after the reference edge and the output clock from 4.9552 to
4.9478 GHz, and the model puts the two lock points at 0.417 and 0.306 V (schematic, and model on
schematic measurements). The choice of the bench's start point is described in the note "Band-step bench
start point".
