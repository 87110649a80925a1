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

The model's step response from the start of the transistor step run stays within 3.267, 1.718 and 2.94% of the
step of the measured one at tt, ss and ff over the ten cycles (``model_agreement`` row of the two-core sign-off
run of revision c314188, model against the schematic step run).
