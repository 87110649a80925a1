Window comparators
==================

The window block compares the held voltage with two taps at 0.41 and 0.59 of VDD (vmid ∓ 0.09 VDD)
once a reference cycle, and holds each decision until the next. The logic reads ``above`` and
``below`` on the reference clock and, while the step enable is set, steps the band one code toward the
centre after 32 consecutive cycles outside the taps.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - reference clock, one minimum inverter of load
   * - vhold
     - in
     - held voltage on C2, gates of one input device in each comparator
   * - above
     - out
     - high while vhold is above 0.59 VDD
   * - below
     - out
     - high while vhold is below 0.41 VDD
   * - vdd, vss
     - supply
     -

Design
------

The taps come from the block's own string of 82, 36 and 82 kOhm (scaled by rfactor), which draws 3.5
uA at tt, and each tap is decoupled by 500 fF. The string's ratio sets the taps, so they track VDD as
vmid does.

Each comparator is a StrongARM latch followed by a pair of minimum inverters and an SR latch. The upper
one has an nmos input pair, since 0.59 VDD leaves an nmos the larger overdrive, and the lower one a
pmos pair, since 0.41 VDD leaves a pmos the larger overdrive. The inverters give both outputs of the
StrongARM the same load whatever the latch holds, because a latch loaded straight onto them gave about
5 mV of hysteresis (see "Window comparator hysteresis from the latch load").

The devices are sized for threshold mismatch (see "Window comparator offset").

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

The nor that forms the pulse drives a 4-fin inverter, which drives the upper comparator through a 16-fin
inverter, and a 24-fin inverter after it drives the lower comparator. The reference input still sees one
minimum inverter.

Clock edge and kickback
-----------------------

The hazard is charge that a comparator kicks onto vhold while the sampler holds, because it stays on C2
until the next sample and moves the ring's frequency within the cycle. Both comparators therefore
evaluate and reset within a pulse that opens 40 ps after the rising edge of ref and closes 156 ps after
it at tt (30 to 105 ps at ff, 56 to 237 ps at ss, and 5 to 9 ps later for the lower comparator). These
times come from the block alone with vhold at mid-rail (schematic, revision e5432c4). The sampler's track
window opens about 20 ps after the same edge and lasts 190 to 440 ps (ff to ss), so the evaluation starts
near the held value and every kick, at evaluation and at reset, lands while C2 is joined to C1 and is
sampled again before the hold. The pulse is the nor of the inverted reference and a delayed copy whose
first stage is a loaded 1-fin slvt inverter, the flavour of the sampler's delay line, so the pulse tracks
the track window over corners. Its width was set by the pmos comparator (see "Window decision pulse too
short for the lower comparator"), and the buffers after the nor delay both of its edges alike.

The nmos pair pulls vhold down when it evaluates and the pmos pair pushes it up, so the two kicks
partly cancel. The wide pairs take enough channel charge from vhold that the sampler does not sample all
of it out again, so each comparator has a dummy input device with its drain and source on the
comparator's pulse. The dummy's channel exists exactly while the input's does not, and it returns at
each edge what the input takes (see "Held kick of the wide window comparators"). Each tail is held at
its rail between pulses, so that the input has no channel while the sampler holds. The outputs change
once a cycle shortly after the reference edge, as the PFD's early output does, and hold for the rest of
the cycle.

Results
-------

The window bench sweeps vhold through the real filter and sampler across each tap at 1.52 mV a cycle,
out of the window and back. Each crossing is placed midway between the held voltages at the two
reference edges around the output's change, so it is resolved to ±0.76 mV. The trip point is the mean
of the two crossings and the offset is the trip point less the block's own tap. The hysteresis is the
crossing on the way out less the crossing on the way back, measured away from vmid, so it is positive
when a comparator favours the decision it holds. The delay runs from the reference edge to
the output's mid-rail crossing at an overdrive under one sweep step. The kickback is the held voltage
less that of a twin sampler without the window block, over the whole cycle (peak) and from 1 ns after
the edge to the next edge (held). The V-to-I converter is left off vhold in this bench, so the kick in
the top level is smaller. The table gives one window bench run at each corner on the schematic, with
cwire on every local net (``python3 benches/deck.py benches/window.sp --corner X``, revision e5432c4).

.. list-table::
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
   * - Supply current (uA)
     - 12.9
     - 11.6
     - 15.0

The held kick stays under 0.1 mV, a tenth of the 1 mV held-node ripple that the spur budget allows, at
every corner. The peak kick comes at evaluation, while C2 is joined to C1, and is sampled out again. It
disturbs the comparison itself by a little, which leaves the lower trip about 2 mV above its tap and up to
1.5 mV of hysteresis, both small against the spread from mismatch.

With the 2-fin input pairs of the first design (revision 777b609) the same bench gave offsets within
0.51 mV, a held kick of 0.015 to 0.057 mV, delays up to 257 ps (lower, rising, ss) and 6.4 to 8.2 uA. The
wider devices shorten every delay, the slowest from 257 to 200 ps, and draw about 1.8 times the current.

Under threshold mismatch of 25 mV/√nfin the trip points spread by 8.3 mV (upper) and 7.9 mV (lower) one
sigma over seeds 1 to 16 at tt, and by 8.8 and 9.3 mV at ss (see "Window comparator offset").

In the closed loop at tt the sized comparators leave the reference spur at -55.4 dBc, as it was with the
2-fin ones, and the loop locks (``signoff sim signoff/sigwren.toml loop --corner tt``, revision cc945ad,
schematic, 1375 s of CPU).

Band step in the loop
---------------------

The band-step bench (make band-step) runs the whole IP on transistors at ss, the worst corner. The phase
that one step moves is about the lock point's move over the detector gain, and ss has both the largest
band step (5.9% against 5.4% at tt and 4.7% at ff, blocks bench)
and the lowest detector gain (0.046 to 0.054 V/rad between 0.2 and 0.8 of a period, against 0.047 to
0.059 V/rad at tt and 0.047 to 0.066 V/rad at ff). These figures come from the model on the blocks
records. The model gives 9.4 UI at ss, 5.3 UI at tt and 2.8 UI at ff for a step from a lock point just
outside a tap.

On the present circuits (revision c314188, with the sized comparators) the bench keeps the calibrated
trim (18), starts at band 28 (the slow neighbour of the calibrated band 29), and stands in for a drift of
the ring by running the reference 0.89% fast (309.7 MHz), which puts band 28's lock point over the upper
tap. The bench then steps the band pins to 29 on a reference edge, and the loop settles to its new lock
point. The window block is the one in the top level, on the top level's vhold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before the step
     - After settling
   * - vhold (V)
     - 0.4173
     - 0.3042
   * - above, share of cycles high
     - 1
     - 0
   * - below, share of cycles high
     - 0
     - 0
   * - Divided edge after the reference edge (% of a period)
     - 77.86
     - 45.64
   * - Output clock (GHz)
     - 4.9552
     - 4.9478

The output clock's mean edge moves 10.40 UI earlier (100 ps a UI), and the divided edge 10.40 UI. The
phase settles within 2% of a reference period 71.0 ns after the step. The model puts the two lock points
at 0.417 and 0.306 V and the move at 11.24 UI. The figures are from the schematic (``make band-step``, ss,
928 s of CPU). The earlier run with the 2-fin comparators stepped band 30 to 29 from under the lower tap
and moved the output by 7.86 UI.
