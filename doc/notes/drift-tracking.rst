Drift after calibration
=======================

The drift case in ``model/drift.py`` calibrates the loop model from reset at one extreme of
temperature and supply, with the logic twin driving the plant, and then moves the die to the
opposite extreme of both while the loop is locked. The move takes 100 us (31,250 reference cycles)
and is followed by 1024 cycles at the far extreme. In every cycle the plant's parameters lie on a
straight line between the two extremes' records: the band table, the tuning curve, the detector
curve, the taps, the sampler and the supply. The ring of each record is read at the same offset of
vhold from that record's own vref, since the V-to-I converter works on vhold − vref. The logic runs
at N = 16 with CTRL's step-enable bit either clear or set from reset, and the plant feeds it the
window comparators' above and below decisions in every cycle.

Both diagonals are run in both directions: (−40 °C, 0.665 V) with (125 °C, 0.735 V), and
(−40 °C, 0.735 V) with (125 °C, 0.665 V). Lock is held when the lost bit stays clear from the start
of the drift to the end and the lock bit is set at the end. A loss is placed at the first reference
cycle without exactly one divided edge, which comes a cycle or two before the logic flags it. The
margin is the least distance of vhold to vlo or vhi over the locked cycles, with the taps moving
along the same line.

Records
-------

The four records are blocks records on the schematic, typical process, made by ``make
drift-tables`` (``python3 benches/drift.py``, two extremes at a time with one ngspice each). Each
runs the blocks bench's measurement without the noise view, and measures its tuning curve on the
band that the model's calibration picks at that extreme. They are committed as
``tests/cases/drift_m40_665.json``, ``drift_m40_735.json``, ``drift_125_665.json`` and
``drift_125_735.json``.

.. list-table::
   :header-rows: 1

   * - Extreme
     - Band
     - Trim
     - Lock voltage (V)
     - Band at vlo, vref, vhi (GHz)
     - CPU (s)
   * - −40 °C, 0.665 V
     - 21
     - 16
     - 0.321
     - 4.695, 5.041, 5.421
     - 717
   * - −40 °C, 0.735 V
     - 14
     - 16
     - 0.361
     - 4.676, 5.023, 5.414
     - 664
   * - 125 °C, 0.665 V
     - 23
     - 22
     - 0.342
     - 4.701, 4.976, 5.254
     - 657
   * - 125 °C, 0.735 V
     - 18
     - 19
     - 0.371
     - 4.695, 4.996, 5.289
     - 716

At a fixed band (band 21 at mid trim and vref), supply alone moves the ring by +26.0% at −40 °C and
+20.7% at 125 °C, from 0.665 V to 0.735 V. Temperature alone moves it by −8.8% at 0.665 V and
−12.7% at 0.735 V, from −40 °C to 125 °C. The fine window of a calibrated band spans −5.5% to
−6.9% at vlo and +5.6% to +7.8% at vhi, and the window comparators' taps at vmid ± 0.09·VDD
leave about ±3% to ±4% of it. On the first diagonal the two effects partly cancel, while on the
second they add.

Results
-------

The figures are from the model on the records above, printed by ``python3
benches/drift_bench.py`` (the sign-off's drift bench, 21.0 s of CPU for the eight cases). The phase
of a step is the shift of the divided edge from the 64 cycles before the step to 64 cycles starting
256 cycles after it, in UI of 100 ps at 10 Gb/s. It includes the small drift over those cycles.

.. list-table:: With step enable set
   :header-rows: 1

   * - Calibrated at
     - Moved to
     - Lock
     - Steps
     - vhold (V)
     - To vlo (mV)
     - To vhi (mV)
     - Phase a step (UI)
   * - −40 °C, 0.665 V
     - 125 °C, 0.735 V
     - held
     - 2 (down)
     - 0.280 to 0.363
     - 57.9
     - 111.0
     - +6.5 to +6.6
   * - 125 °C, 0.735 V
     - −40 °C, 0.665 V
     - held
     - 2 (up)
     - 0.342 to 0.418
     - 119.4
     - 57.9
     - −5.1 to −5.2
   * - −40 °C, 0.735 V
     - 125 °C, 0.665 V
     - held
     - 9 (up)
     - 0.312 to 0.428
     - 94.7
     - 55.9
     - −4.1 to −7.2
   * - 125 °C, 0.665 V
     - −40 °C, 0.735 V
     - held
     - 8 (down)
     - 0.276 to 0.346
     - 56.8
     - 110.8
     - +3.4 to +5.3

With steps, every case holds lock from one extreme to the other. The least margin is 55.9 mV (to
vhi, calibrated at −40 °C and 0.735 V), at most 9 steps are taken, and the band never runs out
(bands 14 to 23 are used). Each step lands the lock point well inside the other tap, so no case
steps back. A step moves the output by 3.4 to 7.2 UI.

.. list-table:: With step enable clear
   :header-rows: 1

   * - Calibrated at
     - Moved to
     - Step pending from (us)
     - Loss of lock
     - vhold at the loss (V)
     - Band
   * - −40 °C, 0.665 V
     - 125 °C, 0.735 V
     - 26.3
     - 82.92 us, at 96.8 °C and 0.723 V
     - 0.184 (51.1 mV under vlo)
     - 21
   * - 125 °C, 0.735 V
     - −40 °C, 0.665 V
     - 38.2
     - none
     - up to 0.470 (21.6 mV over vhi)
     - 18
   * - −40 °C, 0.735 V
     - 125 °C, 0.665 V
     - 14.7
     - 33.17 us, at 14.7 °C and 0.712 V
     - 0.524 (43.5 mV over vhi)
     - 14
   * - 125 °C, 0.665 V
     - −40 °C, 0.735 V
     - 13.0
     - 39.87 us, at 59.2 °C and 0.693 V
     - 0.176 (49.2 mV under vlo)
     - 23

Without steps, three of the four cases lose lock. The loss comes when the lock phase reaches the end
of the reference period and the divider slips, which in the model happens 44 to 51 mV past the
taps. The fourth case keeps its lock bit, but vhold ends 21.6 mV above vhi, outside the measured
tuning curve, where the model continues the curve as a straight line. After a loss the logic
recalibrates and locks again at the far extreme, so the lock bit is set at the end of every case.

Fix
---

The band steps were chosen. The records show that the ring moves 21% to 26% with supply alone at a
fixed temperature, three to four times the fine window on either side of vref, and 9% to 13% with
temperature alone. A bias steady enough to keep the ring between the taps without steps would have
to cut the ring's supply sensitivity by about a factor of seven (26% against about ±3.5%) even with
temperature left out. That is a new bias and V-to-I design, and nothing measured here shows it to be
reachable. With the steps, the loop holds lock over both diagonals with at least 55.9 mV to the
taps. Because each step moves the transmit clock by up to 7.2 UI, steps are taken only while step
enable is set (the link idle), and a steadier bias remains the better fix where a link cannot be
idled.

Plots
-----

``benches/plot_drift.py`` draws ``doc/plots/drift.png`` (vhold with the taps, band and lock on the
first diagonal from −40 °C and 0.665 V, with and without steps) and ``doc/plots/lock_model.png``
(the model's lock from reset at tt and N = 16 from ``tests/cases/blocks_tt.json``: vhold with the
calibration states, band and trim, and the lock bit). Both come from the model. The tt lock plot
shows band 19, trim 17 and lock at 1.629 us.
