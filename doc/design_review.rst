Design review
=============

The architecture was reviewed before any circuit existed, by reviewers who had only the requirements and the
plan, and a second set of cases was found later by reading the same documents. Each finding below was worked as a
concrete failing case, and the plan or the design was changed where the case held. No limit was eased. The last
column names the run or test that covers the finding, or the open item in ``signoff/pending`` that will.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A binary band search ends up to a whole band step off on one side, while the fine range gives 7.1% on
       that side (ss, N = 16, a 4-bit bank: band 0 is 8.8% fast and never locks).
     - high
     - 5-bit bank with every step under 6%, and one more count of the final band's neighbour.
     - Band table printed by the loop bench at every corner (``band00_ghz`` to ``band31_ghz``). The search
       itself waits for the model and the logic (pending ``model``, ``logic``).
   * - 2
     - A plain 5-bit Johnson counter has 22 states off its cycle and no way back.
     - high
     - Self-correcting feedback, and the logic flags codes off the cycle.
     - ``benches/johnson.sp`` starts from all 32 states and prints ``edges_to_legal_max``: 10 at tt, ss and ff,
       with a cycle of 10 states that change one bit a step (schematic). The logic's flag is pending
       (``logic``).
   * - 3
     - The mid-rail tap is both R2's return and the V-to-I's reference, so PWM ripple reaches the ring without the
       sample-and-hold (about -24 dBc).
     - medium
     - Separate taps, each decoupled by 2 pF: a stiff vmid string for R2, a quiet vref string for the V-to-I and a
       preset string.
     - The loop bench's detector runs print ``vref_ripple_mv``: 0.016 mV at tt and 0.015 mV at ss, against
       0.69 and 0.51 mV on vmid (schematic). The spur row reads the whole transistor loop: -60.5 dBc at tt and
       -59.7 dBc at ss.
   * - 4
     - The sample window trades spur against peaking (ff, 400 ps window: -35.3 dBc. ss, 200 ps with a small
       switch: 19% settling and 6.1 dB of peaking).
     - high
     - Delay-line pulse that tracks process, switch sized for 70% settling at ss, sample taken where vrc is
       flattest.
     - The loop bench's detector runs print ``sample_pulse_ps`` and ``settle_fraction``: 290 ps and 0.76 at
       tt, 442 ps and 0.76 at ss (schematic). ``benches/sampler.sp`` prints the window, track time constant and
       ripple at every corner. Peaking waits for the model.
   * - 5
     - Lock and loss-of-lock accept a slipping loop (1.1% fast slips once in 91 cycles).
     - high
     - Lock after 64 consecutive cycles of exactly one advance, lost on two bad cycles within 64, and a ratio
       write restarts the sequence.
     - Pending (``logic``). The loop bench's own lock test already requires exactly one divider edge in every
       reference cycle of a 64-cycle tail.
   * - 6
     - The band floor ignores the -10% on the bank's capacitors at ff.
     - medium
     - Floor at 2.9 GHz at tt, cal_fail from the final band's measured error.
     - Band table at ff from the loop bench. The ring_low row waits for the blocks bench (pending).
   * - 7
     - The gain trim misses ±12% once the scale code falls low.
     - medium
     - Presets at the ends of the fine window and a 5-bit scale with 16 at mid-scale.
     - ``benches/vtoi.sp`` prints the current at the ends of the window for trim 0, 16 and 31. The trim loop is
       pending (``model``, ``logic``).
   * - 8
     - The jitter budget's ring line assumes a near-ideal ring, and the filter and sampler line is low.
     - medium
     - Ring at 2 mW, C2 at least 100 fF, budget to be redone from the impulse sensitivity and .noise at ss.
     - Pending (``sigwren:spec:jitter``, ``model``).
   * - 9
     - The closed-loop run's CPU time is unproven.
     - medium
     - Time a 2 ns slice at ss before fixing the run length.
     - A 2 ns slice of the whole loop at ss took 11.5 s of CPU at 1 ps steps, so the loop bench runs the
       transistor loop itself (about 26 minutes a corner) and prints ``cpu_s``: 1750 s at tt and 1701 s at ss run alone, 2205 and 2155 s with the three
       corners side by side in the sign-off run.
       The datasheet's section on run cost gives the split.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - One calibration leaves too little fine range for drift: calibrated at -40 °C and 0.665 V, the chip then
       warms to 125 °C and the ring drifts out of the held voltage's range.
     - high
     - Holds, and is open. ``make drift`` (``benches/drift.py``, schematic, typical process) calibrated band 21 at
       -40 °C and 0.665 V (0.57% from 5 GHz). At 125 °C and the same supply that band's fine window reaches only
       4.82 GHz, 3.7% short of 5 GHz, and at 0.735 V its lowest frequency is 5.25 GHz (-40 °C: 5.73 GHz). The
       resistor-referenced bias lets the ring move about 8% over temperature and 26% over the supply range,
       against a fine window of about ±7%. A fix needs a bias that tracks less and a tracking step in the
       logic that re-centres the duty while locked.
     - ``make drift`` (run outside CI). Listed in ``signoff/pending`` as ``drift_tracking``.
   * - 11
     - A ring slightly too fast to lock (0.8% fast with vhold pinned at its floor) advances by exactly one for
       about 120 cycles, so a 64-cycle lock test reports lock and loss is never flagged.
     - high
     - Holds for the plan. The PFD now samples dn on each reference edge and brings it out as ``early``, which
       reads 1 while the divided clock leads. The logic must withhold lock and set lost while it reads 1.
     - ``benches/pfd.sp`` prints ``early_ref_first = 0`` and ``early_fb_first = 1`` at tt, ss and ff. The logic's
       use of it is pending (``logic``).
   * - 12
     - The jitter budget and the noise model leave out the V-to-I converter and the bias mirror, whose noise
       enters after the sample-and-hold.
     - medium
     - Holds. ``benches/vtoi.sp`` reads 1.37e-11 A/√Hz at 1 MHz on the n output at tt (50 µA, thermal noise
       only, since the kit's model cards carry no flicker parameters). With the ring's sensitivity of 0.23 this
       is a frequency noise of about 1e5 Hz²/Hz, which integrated from a 14 MHz bandwidth to 100 MHz gives
       about 2.5 ps by hand, half of the 5 ps limit. The jitter figure must include the V-to-I, bias and vref
       sources.
     - Pending (``sigwren:spec:jitter``, ``model``).
