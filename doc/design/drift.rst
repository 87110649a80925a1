Drift after calibration
=======================

One calibration holds only near its own temperature and supply. While the loop is locked, the window
comparators report the held node outside vmid ± 0.09·VDD, and the logic steps the band by one toward the centre
after 32 consecutive cycles outside, while CTRL's step-enable bit is set (Calibration logic, Drift tracking). The
drift case checks on the loop model that this keeps the loop locked when the die moves from one extreme of
temperature and supply to the opposite one.

The case
--------

The case in ``model/drift.py`` calibrates the loop model from reset at one extreme, with the logic twin driving
the plant at N = 16, and then moves the die to the opposite extreme of both temperature and supply while the
loop is locked. The move takes 100 µs (31,250 reference cycles) and is followed by 1024 cycles at the far
extreme. In every cycle the plant's parameters lie on a straight line between the two extremes' records: the
band table, the tuning curve, the detector curve, the taps, the sampler, the filter and the supply. The ring of
each record is read at the same offset of vhold from that record's own vref, since the V-to-I converter works on
vhold − vref. The logic runs with step enable either clear or set from reset, and the plant feeds it the window
comparators' decisions in every cycle.

Both diagonals are run in both directions: (−40 °C, 0.665 V) with (125 °C, 0.735 V), and (−40 °C, 0.735 V) with
(125 °C, 0.665 V). The cases with step enable set run once with the comparators tripping at their taps and again
with the trip points of the worst seeds of the window-offset study (``tests/cases/window_offset.json``): at tt
and at ss, the seeds with the lowest and the highest upper trip and with the lowest and the highest lower trip,
each seed with both of its comparators.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - held
     - the lost bit stays clear from the start of the move to the end, and the lock bit is set at the end
   * - margin
     - least distance of vhold to vlo or vhi over the locked cycles, with the taps moving along the same line
   * - loss
     - the first reference cycle without exactly one divided edge, which comes a cycle or two before the logic
       flags it
   * - phase of a step
     - shift of the divided edge from the 64 cycles before the step to 64 cycles starting 256 cycles after it,
       in UI of 100 ps at 10 Gb/s, including the small drift over those cycles

The drift bench (``benches/drift_bench.py``) runs every case and prints each case's figures, then
``locked_with_steps`` (the ``drift_lock`` row), ``locked_without_steps``, ``steps_max``, ``margin_v`` and
``step_phase_ui_max``. A case that never locks at its start leaves ``margin_v`` out, so its row fails.

Records
-------

The four records are blocks records on the schematic, typical process, made by ``make drift-tables``
(``studies/drift_records.py``, two extremes at a time with one ngspice each). Each runs the blocks bench's
measurement without the noise view, and measures its tuning curve on the band that the model's calibration picks
at that extreme. They are committed as ``tests/cases/drift_m40_665.json``, ``drift_m40_735.json``,
``drift_125_665.json`` and ``drift_125_735.json``, and were last made at revision 0ceb9f3.

Band steps against a steadier bias
----------------------------------

On the records of revision 0b30035, at a fixed band (band 21 at mid trim and vref), supply alone moved the ring by
+26.0% at −40 °C and +20.7% at 125 °C from 0.665 V to 0.735 V, and temperature alone by −8.8% at 0.665 V and
−12.7% at 0.735 V from −40 °C to 125 °C. The fine window of a calibrated band spanned −5.5% to −6.9% at vlo and
+5.6% to +7.8% at vhi, and the comparators' taps leave about ±3% to ±4% of it. On the first diagonal the two
effects partly cancel, while on the second they add.

A bias steady enough to keep the ring between the taps without steps would have to cut the ring's supply
sensitivity by about a factor of seven (26% against about ±3.5%), even with temperature left out. That is a new
bias and V-to-I design, and nothing measured shows it to be reachable, so the band steps were chosen. Each step
moves the transmit clock by several UI within one settling time, so steps are taken only while step enable is
set, which the link sets while idle. A steadier bias remains the better fix where a link cannot be idled.

Results
-------

.. list-table:: Drift cases (``make drift`` at revision 83af13c on the records of ``make drift-tables``, which gave records identical to the committed ones at revision 78196c5; model on schematic records, typical process, N = 16)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Step enable clear
     - Step enable set, trips at the taps
     - Step enable set, worst seeds' trips
   * - Cases that hold lock
     - 1 of 4 (three lose lock 32 to 93 µs into the move)
     - 4 of 4
     - 32 of 32
   * - Steps taken
     - none (step pending from 15 to 37 µs)
     - 2 to 7
     - 2 to 7
   * - Least distance of the held node to vlo or vhi
     - none (past vlo or vhi in every case)
     - 56.1 mV
     - 34.3 mV
   * - Output phase moved by one step
     -
     - 4.3 to 9.8 UI at 10 Gb/s
     - 3.6 to 9.9 UI at 10 Gb/s

Without steps, the loss comes when the lock phase reaches the end of the reference period and the divider slips.
After a loss the logic recalibrates and locks again at the far extreme. A case that keeps its lock bit without
steps can still end with vhold beyond vlo or vhi, outside the measured tuning curve, where the model continues the
curve as a straight line. ``doc/plots/drift.png`` shows the held node, band and lock over the move from −40 °C,
0.665 V to 125 °C, 0.735 V with and without steps (``make drift-plots``).

One band step on the closed transistor loop at ss (``make band-step``) is described in Window comparators.
