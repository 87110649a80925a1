Loop model
==========

The loop model in ``model/`` takes one corner's blocks record and gives three views of the loop: an
edge-by-edge plant that the logic twin drives from reset to lock, a sampled small-signal loop for bandwidth and
peaking, and the closed-loop response to a phase step at fixed codes. Every view uses the measured tuning curve
at the lock voltage and trim, never one straight gain. ``python3 -m model RECORD`` prints the figures. The
blocks record is made on transistors by the blocks bench and the loop bench (Testbenches), and the filter and
tap values in it are read from the netlist that the sign-off hands the bench (``measure/circuit_values.py``).

Oscillator
----------

The V-to-I makes I = I_center + s Gm (vhold − vref) with s = trim/16, so at vhold = vref the frequency does not
depend on s. The trims do not share one curve of s (vhold − vref), because the V-to-I's gain is not a pure scale
of one transfer curve. The measured band is therefore a cubic in vhold at each of the trims 8, 16 and 31, and a
quadratic in the trim code through those three at any other trim. The model meets the tuning record within
0.5% at tt, ss and ff.

The bands differ by their switched capacitance, so at one starving current each band runs at a fixed ratio to
the measured band. That ratio is a quadratic in the measured band's frequency through the band table's three
presets, so every band meets its row of the table exactly at trim 16 and follows the measured band's shape at
other trims and voltages. Past the measured span the curves continue as straight lines with their end slopes,
never falling. Without a tuning record (the first pass, which picks the band to measure) each band is a
quadratic in s (vhold − vref) through its own three presets.

The oscillator gain that the model prints and uses is the local slope df/dvhold at the lock voltage and trim.

Edge-by-edge plant
------------------

``model.plant.Plant`` advances one reference period a call with the logic's outputs as they stand after the
reference edge, and returns phase[4:0], early, above and below as the next edge finds them. Between events every
node moves by an exact exponential.

.. list-table::
   :header-rows: 1

   * - Block
     - Model
   * - PFD
     - two flops with reset. UP runs from the reference edge to the divided edge. A divided edge that arrives
       first sets DN, and the next reference edge clears both and latches ``early``.
   * - PWM driver
     - vpwm at VDD while UP is high and at 0 otherwise, open while ``loop_en`` is low.
   * - Filter
     - R1 from vpwm and R2 to vmid into C1, and vmid on Cmid through the tap's Thevenin resistance to its
       open-circuit voltage, solved as one two-node network between events (``model/network.py``). With the
       driver open, vrc and vmid relax together through R2 and the tap.
   * - Sampler
     - one charge transfer a cycle while ``loop_en`` is high. vhold moves by the settle fraction of its distance
       to vrc plus the pedestal, and C1 gives up the charge that C2 takes.
   * - Presets
     - ``sel_lo``, ``sel_mid`` and ``sel_hi`` hold vhold at vlo, vref and vhi for the whole cycle.
   * - Window comparators
     - ``above`` and ``below`` from vhold against vmid ± 0.09 VDD at the reference edge. Test hooks move each trip
       point from its tap, as mismatch does.
   * - Ring
     - the oscillator model at the held voltage, zero while ``bias_en`` is low.
   * - Divider
     - N = 15, 16 or 17 from ``ratio0`` and ``ratio1`` (both high divide by 16), 4 while ``cal`` is high, held
       at the start of its count while ``div_rst`` is high.
   * - Johnson counter
     - p0 = not p4, p1 = p0, p2 = p1, p3 = p2 (p1 + p3), p4 = p3 on each divided edge, as in the netlist. From
       reset it runs 00000, 00001, 00011, 00111, 01111, 11111, 11110, 11100, 11000, 10000, and every other code
       joins that cycle within 10 edges.

The loaded tap lowers the floor of vrc with the driver low to about 0.46 of vmid's source voltage, where an ideal
tap gives half of it. The logic bench's ``slipping_fast`` case sets the ring 1.1% fast at the held voltage of
that floor, so it takes the floor from the same network. With the ideal-tap floor the case set the ring less than
1.1% fast at the floor that the loop can reach, and it slipped 4 times in 1000 cycles against the 8 to 14 that
the case expects (logic bench on the records of each corner with the tap's values added, model).

Sample instant and pedestal
---------------------------

The held node moves exponentially through the sample window of width P. A step of the same area falls
tau − P (1 − f)/f into the window, where tau = P / −ln(1 − f) and f is the settle fraction. The charge transfer
and the ring's change of frequency are both placed there, ``delay_ps`` after the reference edge plus that
offset.

The record's detector curve is the held voltage that the transistors reach at each phase. The plant computes vrc
at the sample instant in the periodic steady state of a fixed UP width, and the difference from the measured
curve (the pedestal, mostly charge injection and the window's averaging) is added to every sample as a function
of vrc. The plant's static detector curve is then the measured one, while its dynamics stay those of the RC
filter and the sampler. The measured curve is a cubic through the record's phases, continued as a straight line
to phases 0.02 and 0.98, and the pedestal follows it there, so the plant and the small-signal loop agree on the
lock point everywhere.

Small-signal loop
-----------------

``model.linear.Loop`` updates four states once a reference cycle: vrc just after the window, vmid, vhold and the
divided edge's time. The filter carries vrc and vmid from one window to the next, and a later divided edge
lengthens UP by an amount scaled so that the steady state has the measured detector slope. The sampler moves
vhold by the settle fraction and takes C2/C1 of the step back from vrc. The ring runs on the old held voltage
for T − (lock − sample) and on the new one for lock − sample, so the sampling delay enters exactly. The
closed-loop bandwidth is the −3 dB point of the output phase's response to the reference phase, searched up to
fref/2, and the peaking is the largest gain of that response. The linear loop follows a 1% step of the
edge-by-edge plant within 2% of the step over 20 cycles (model tests).

Lock points after drift
-----------------------

Once calibrated, a locked part can sit anywhere between the drift taps (vmid ± 0.09·VDD), and at vlo or vhi
while a band step waits with step-enable clear. ``model.loop.moved_lock`` therefore builds the small-signal loop
again at the band and trim that calibration leaves at each ratio, with the lock point moved to each drift tap and
to vlo and vhi. The codes stay fixed and only the held voltage moves, as it does when temperature or supply pulls
the ring. Three quantities follow the held voltage:

- The ring's gain is the local slope of the oscillator model at that voltage, band and trim, so it comes from
  the corner's measured tuning curve.
- The lock phase is the phase at which the measured detector curve gives that held voltage. The plant's static
  detector curve is the measured one, so this is where the edge-by-edge plant settles. At calibration's own lock
  point the two agree within 0.005 of a period on the tt record.
- The detector gain is the slope of the measured curve at that phase, over 2π.

The lock phase enters the sampled loop twice, through the detector gain and through the time that the ring runs
on the new held voltage in each cycle (lock − sample). The filter, the tap and the sampler do not depend on the
lock point. The detector is measured at phases 0.2 to 0.8, while vlo and vhi lie near 0.15 and 0.89 on every
record so far, so the figures at vlo and vhi use the curve's straight continuation with its end slope. A point whose phase falls
outside one period or before the sample instant, or whose loop is unstable, has no figures, and neither has the
worst of its group, so the rows on that group fail.

Step response
-------------

``model.step_response`` starts the plant with the held node at ``vhold_v``, C1 at ``vrc_v``, the PFD after a
divided edge, and the first divided edge ``error0`` seconds after reference edge 0. It returns the delay from
reference edge k to the k-th divided edge for k = 0 to cycles − 1, so the first value is ``error0``. The loop
bench compares it with the transistor step run (Testbenches, Loop bench).

Figures
-------

``model.evaluate`` calibrates at each ratio with the logic twin and returns name_N figures for N = 15, 16 and 17.
``model.lines`` prints ``bandwidth_mhz``, ``peaking_db`` and ``lock_us`` under their bare names once for each
ratio, in the order 15, 16, 17, and then every figure with its suffix.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - lock_us
     - time from the logic's first clock to the lock bit. A loop that never locks reports the 2000 simulated
       cycles (6.4 µs) and ``locked_N`` = 0.
   * - bandwidth_mhz, peaking_db
     - small-signal loop at the settled lock point of the calibrated codes
   * - band_N, trim_N, cal_fail_N, locked_N
     - codes and status bits after calibration
   * - vlock_v_N, lock_phase_N
     - held voltage and phase error, averaged over 64 cycles after 256 cycles of lock
   * - kvco_ghz_per_v_N
     - local slope at ``vlock_v_N`` and ``trim_N``
   * - tap_bandwidth_low_mhz, tap_bandwidth_high_mhz, tap_peaking_db
     - lowest and highest bandwidth and highest peaking over N = 15, 16 and 17 with the lock point at either
       drift tap
   * - rail_bandwidth_low_mhz, rail_bandwidth_high_mhz, rail_peaking_db
     - the same with the lock point at vlo and at vhi

``model.point_lines`` adds one diagnostic line for each lock point and ratio (``lock point vhi, N 16: ...``) with
its held voltage, lock phase, detector gain, ring gain, bandwidth and peaking. The lines hold no equals sign, so
nothing reads them as figures. The blocks bench prints them after the figures.

Results
-------

The figures below come from the model (``python3 -m model tests/cases/blocks_CORNER.json``) on the committed
blocks records, which the blocks bench measured on the schematic (``make tables``) at revision 78196c5. The
sign-off run of revision c314188 gave the same extremes of bandwidth and peaking at each corner and the same
lock time.

.. list-table:: Calibration and loop figures (model on schematic measurements, records of revision 78196c5)
   :header-rows: 1

   * - Corner
     - N
     - Band
     - Trim
     - vlock (V)
     - Lock phase
     - Kvco (GHz/V)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Lock (µs)
   * - tt
     - 15
     - 19
     - 14
     - 0.336
     - 0.506
     - 2.67
     - 14.9
     - 0.13
     - 1.79
   * - tt
     - 16
     - 20
     - 16
     - 0.375
     - 0.621
     - 3.10
     - 16.6
     - 0.29
     - 1.79
   * - tt
     - 17
     - 22
     - 14
     - 0.338
     - 0.512
     - 3.03
     - 14.9
     - 0.13
     - 1.79
   * - ss
     - 15
     - 28
     - 18
     - 0.304
     - 0.440
     - 2.63
     - 13.2
     - 0.38
     - 1.79
   * - ss
     - 16
     - 29
     - 18
     - 0.322
     - 0.499
     - 2.66
     - 12.7
     - 0.26
     - 1.79
   * - ss
     - 17
     - 30
     - 20
     - 0.327
     - 0.516
     - 2.96
     - 13.3
     - 0.35
     - 1.79
   * - ff
     - 15
     - 3
     - 11
     - 0.354
     - 0.531
     - 2.62
     - 15.9
     - 0.00
     - 1.79
   * - ff
     - 16
     - 5
     - 11
     - 0.382
     - 0.608
     - 2.79
     - 16.4
     - 0.00
     - 1.79
   * - ff
     - 17
     - 7
     - 11
     - 0.399
     - 0.654
     - 2.95
     - 16.6
     - 0.00
     - 1.79

Lock comes 558 reference periods after reset at every corner and ratio, because the loop has stopped slipping
within the 32 cycles of loop close and the 64-cycle lock run then starts at once. The smallest bandwidth is
12.7 MHz, at ss with N = 16, and the largest peaking 0.38 dB, at ss with N = 15.

The figures with the lock point moved to the drift taps and to vlo and vhi on the same records follow, each the
worst over N = 15, 16 and 17 (model, ``python3 -m model tests/cases/blocks_CORNER.json`` on revision 9866a6b).
The records of tt, ss and ff are the blocks runs of the sign-off run of revision c314188, and the ss record with
fast passives is the blocks run at that crossing (revision 4f18abd). The crossings report gives the same
figures at the four crossings.

.. list-table:: Loop at the drift taps and at vlo and vhi (model on schematic measurements)
   :header-rows: 1

   * - Record
     - Bandwidth at the taps (MHz)
     - Peaking at the taps (dB)
     - Bandwidth at vlo and vhi (MHz)
     - Peaking at vlo and vhi (dB)
   * - tt
     - 14.4 to 16.9
     - 0.52
     - 13.9 to 17.3
     - 0.77
   * - ss
     - 11.3 to 13.6
     - 0.52
     - 9.30 to 14.2
     - 0.81
   * - ff
     - 13.2 to 17.6
     - 0.00
     - 9.88 to 16.4
     - 0.00
   * - ss, fast passives
     - 7.50 to 22.6
     - 0.77
     - 4.78 to 29.2
     - 3.16

Every row holds at tt, ss and ff on these records. The narrowest loop there is 9.30 MHz, at vhi at ss with
N = 16, where the ring's local slope is 1.91 GHz/V against 2.66 GHz/V at calibration's lock point. At ss with
fast passives the upper drift tap gives 7.50 MHz with N = 16 (trim 21). With N = 15 and 17 the trim is clamped
at 31, and the steep lower end of the curve gives 29.2 MHz and 3.16 dB at vlo with N = 17 while vhi gives
4.78 MHz, so four of the six rows miss at that crossing.

The model's step response from the start of the transistor step run stays within 3.267, 1.718 and 2.94% of the
step of the measured one at tt, ss and ff over the ten cycles (``model_agreement`` row of the two-core sign-off
run of revision c314188, model against the schematic step run).
