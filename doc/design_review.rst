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
     - The blocks bench prints the band, trim and ``cal_fail`` that calibration reaches for N = 15, 16 and 17 at
       every corner (model on the measured band table). The logic bench's cases ``lock_N_CORNER`` run the RTL
       through calibration at each ratio and corner, and ``neighbour_midway`` puts the target midway between
       two bands in both orders and checks that the nearer is kept. ``band_step_max_pct`` reads 5.4, 5.9 and
       4.7% at tt, ss and ff in the sign-off run of revision c314188.
   * - 2
     - A plain 5-bit Johnson counter has 22 states off its cycle and no way back.
     - high
     - Self-correcting feedback, and the logic flags codes off the cycle.
     - ``decks/johnson.sp`` starts from all 32 states and prints ``edges_to_legal_max``: 10 at tt, ss and ff,
       with a cycle of 10 states that change one bit a step (schematic, revision 5738844). The logic bench's
       case ``johnson_off_cycle`` forces a code off the cycle during calibration and checks that ``cal_fail``
       is set.
   * - 3
     - The mid-rail tap is both R2's return and the V-to-I's reference, so PWM ripple reaches the ring without the
       sample-and-hold (about -24 dBc).
     - medium
     - Separate taps, each decoupled by 2 pF: a stiff vmid string for R2, a quiet vref string for the V-to-I and a
       preset string.
     - The detector runs print ``vref_ripple_mv``. The last recorded figures are 0.016 mV at tt and 0.015 mV
       at ss, against 0.69 and 0.51 mV on vmid (loop bench, schematic, revision 4840ded, before junction
       areas). The spur row reads the whole transistor loop: -54.99, -59.73 and -56.38 dBc at tt, ss and ff
       (loop bench, hold run, sign-off run of revision c314188, schematic).
   * - 4
     - The sample window trades spur against peaking (ff, 400 ps window: -35.3 dBc. ss, 200 ps with a small
       switch: 19% settling and 6.1 dB of peaking).
     - high
     - Delay-line pulse that tracks process, switch sized for 70% settling at ss, sample taken where vrc is
       flattest.
     - The blocks bench prints ``sample_pulse_ps`` and ``settle_fraction``: 299, 456 and 195 ps at tt, ss and
       ff, and the settle bench's row ``sample_settle`` reads 0.81, 0.83 and 0.80 (sign-off run of revision
       c314188, schematic). ``decks/sampler.sp`` gives the same windows at revision 5738844 and prints the
       track time constant and ripple at every corner. The ``peaking`` row of the same sign-off run reads at
       most 0.38 dB (model on schematic measurements).
   * - 5
     - Lock and loss-of-lock accept a slipping loop (1.1% fast slips once in 91 cycles).
     - high
     - Lock after 64 consecutive cycles of exactly one advance, lost on two bad cycles within 64, and a ratio
       write restarts the sequence.
     - The logic bench's cases ``slipping_fast`` (a loop 1.1% fast never reads locked), ``ratio_write`` (a
       ratio write while locked restarts and relocks) and ``frequency_jump`` (lock is lost, then regained). The
       loop bench's own lock test requires exactly one divider edge in every reference cycle of its tail.
   * - 6
     - The band floor ignores the -10% on the bank's capacitors at ff.
     - medium
     - Floor at 2.9 GHz at tt, cal_fail from the final band's measured error.
     - ``ring_low`` at ff from the blocks bench (3.916 GHz in the sign-off run of revision c314188), and
       ``cal_fail`` for N = 15 at ff from the model on the measured band table.
   * - 7
     - The gain trim misses ±12% once the scale code falls low.
     - medium
     - Presets at the ends of the fine window and a 5-bit scale with 16 at mid-scale.
     - The logic bench's case ``trim_low_code`` starts the trim 12% low and 12% high at code 8 and checks the
       resulting gain within 8% of the target. The blocks bench prints the trim code for each ratio, and the
       bandwidth and peaking rows judge the result at every corner.
   * - 8
     - The jitter budget's ring line assumes a near-ideal ring, and the filter and sampler line is low.
     - medium
     - Ring at 2 mW, C2 at least 100 fF, budget to be redone from the impulse sensitivity and .noise at ss.
     - The noise view of the blocks bench (``measure/noise_runs.py``, ``model/noise.py``) gives ``jitter_ps`` with
       each source beside it. In the sign-off run of revision c314188 it is 2.825 ps at ss: ring 0.61, V-to-I
       1.86, bias mirror 1.69, vref tap 0.46, R1, R2, PWM driver and vmid 0.51, kT/C2 sampled 0.90, reference,
       PFD and divider 0.10, buffer 0.03 ps (model estimate from transistor sensitivities and .noise, flicker
       from the model's default parameters, the datasheet, Random jitter). The bias and V-to-I lines exceed
       their budget of 0.6 and 1.2 ps, and the total meets 5 ps and the stretch row's 4 ps. The view reads 17
       to 19% low for a current at vn, which would put the total at about 3.3 ps, still under 4 ps
       (``jitter_estimate`` in ``signoff/pending``).
   * - 9
     - The closed-loop run's CPU time is unproven.
     - medium
     - Time a 2 ns slice at ss before fixing the run length.
     - A 2 ns slice of the whole loop at ss took 11.5 s of CPU at 1 ps steps. The loop bench now settles the
       loop on a behavioural ring and divider and then makes two ten-cycle runs of the whole transistor loop
       (Testbenches, Loop bench). Its ``cpu_s`` was 1317, 1309 and 1272 s at tt, ss and ff in the two-core CI
       run of revision c314188 (the verification report, Run cost).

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
     - Held. On the drift records of revision 0b30035, band 21, calibrated at -40 °C and 0.665 V on the
       typical process, reached only 4.86 GHz at 125 °C (schematic), and at that fixed band the ring moved 20.7
       to 26.0% with supply alone and 8.8 to 12.7% with temperature alone, against taps that leave about ±3
       to ±4% of the fine window (Drift after calibration, Band steps against a steadier bias). Read at vmid from the band
       tables of the committed records (``make drift-tables``, revision 0ceb9f3, schematic), band 21 moves by
       20.8 to 26.1% with supply alone and falls by 6.0 to 9.9% from -40 to 125 °C. A bias steady enough would need about seven times less supply sensitivity. The
       window block (``spice/window.sp``) and the logic now step the band toward the centre after 32 cycles
       outside vmid ± 0.09·VDD, while CTRL's step-enable bit is set (Drift after calibration).
     - The drift bench (``benches/drift_bench.py``, model on the committed schematic records of the four
       extremes) and the project's row ``drift_lock``, which reads 1 in the sign-off run of revision c314188.
       With steps every case of both diagonals in both directions holds lock (``locked_with_steps`` 1, 2 to 7
       steps, and 32 of 32 cases at the worst window-offset seeds' trips), and without them three of four lose
       it (``locked_without_steps`` 0), in ``make drift`` at revision 83af13c. The logic bench's ``drift_*``
       cases run the RTL through steps.
   * - 11
     - A ring slightly too fast to lock (0.8% fast with vhold pinned at its floor) advances by exactly one for
       about 120 cycles, so a 64-cycle lock test reports lock and loss is never flagged.
     - high
     - Holds for the plan. The PFD now samples dn on each reference edge and brings it out as ``early``, which
       reads 1 while the divided clock leads. The logic must withhold lock and set lost while it reads 1.
     - ``decks/pfd.sp`` prints ``early_ref_first = 0`` and ``early_fb_first = 1`` at tt, ss and ff (revision
       5738844). The logic bench's case ``too_fast_early`` holds ``early`` high and checks that lock is never
       reported and that lost is set once locked.
   * - 12
     - The jitter budget and the noise model leave out the V-to-I converter and the bias mirror, whose noise
       enters after the sample-and-hold.
     - medium
     - Holds. The V-to-I's output noise at 1 MHz was 1.37e-11 A/√Hz on the n output at tt, read with an ideal
       20 µA bias. Its flicker part comes from BSIM-CMG's default noise parameters, which apply because the
       kit's model cards set none. With the ring's sensitivity of 0.23 this is about 2.5 ps by hand. The
       V-to-I now carries four times the output current through replica diodes four times wider, and at ss
       its noise on vn fell from 12.8 to 7.55 pA/√Hz at 1 MHz and from 12.0 to 6.74 pA/√Hz at 10 MHz
       (``decks/vtoi.sp``, schematic, revisions 805b448 and 5e73109 before junction areas, biased from the bias
       block, flicker from the model's default parameters). The present netlist gives 7.98 pA/√Hz at 1 MHz on
       vn at ss (revision 777b609). The jitter figure must include the V-to-I, bias and vref sources.
     - The jitter row at ss from the noise view. The V-to-I, the bias block and the vref tap are read from one
       ``.noise`` output, the ring's frequency sensitivity to vn times v(vn) plus that to vp times v(vp), so
       their correlation is kept, and split by ngspice's per-device summary: 1.86, 1.69 and 0.46 ps at ss in
       the sign-off run of revision c314188 (model estimate, flicker from the model's default parameters).

Review after the first landing
------------------------------

The first landing (every block a first-cut transistor subcircuit, the loop locked at tt and ss) was read with
short single-block runs. The findings and the changes of the plan that followed are below. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ff loop run stopped at 14.1 ns with "timestep too small". With a 3.93 ps step one failed Newton
       iteration turned every node into NaN, and ngspice named the first node in the deck's order, which was
       innocent. A two-inverter deck with ff devices showed the same.
     - high
     - Every transistor transient runs at a maximum step of 1 ps or less, and the bench changes aimed at the
       named net are taken out (Loop bench time-step aborts at ff).
     - The rows ``lock`` and ``spur`` at ff in the sign-off run of revision c314188: locked, -56.38 dBc (loop
       bench, hold run, schematic).
   * - L2
     - The ring and V-to-I benches ran from ideal 20 µA or 50 µA sources, while the bias mirror gives 13.6,
       19.0 and 27.0 µA at ss, tt and ff. With the real chain at ff, band 0 ran at 4.32, 4.89 and 5.17 GHz at
       vlo, vmid and vhi against 4.40 GHz at vmid in the ring bench.
     - high
     - Every bench biases from the bias block (``decks/ring.sp``, ``decks/vtoi.sp``,
       ``decks/vtoi_ring.sp``, ``decks/buffer.sp``, the blocks and loop benches). The blocks bench
       measures the band table on the oscillator path alone, with the real bias chain.
     - ``ring_low``, ``ring_high`` and ``band_overlap`` at every corner in the sign-off run of revision
       c314188: 2.435, 1.58 and 3.916 GHz at tt, ss and ff against at most 4.6, 8.891, 5.882 and 13.57 GHz
       against at least 5.4, overlaps of at least 148 MHz (blocks bench, schematic).
   * - L3
     - The oscillator gain was the chord across the window. Band 19 at tt gave a local slope from 3.89 GHz/V
       at vlo to 1.65 at vhi, so a trim on the chord set the loop gain 16 to 25% off at the lock point.
     - high
     - The trim measures on the lock side, the model uses the measured curve at the lock voltage and trim,
       and the V-to-I straightens the curve with an undegenerated device beside each input of its pair
       (V-to-I converter, Expansion devices). Without them the slope departed up to 106, 74 and 138% from its
       value at vref at tt, ss and ff (revision 805b448, before junction areas). The fix no longer meets the
       window. With rdeg at 4.8 kOhm the local slope at trim 16 departs 27.1, 27.2 and 34.9% at tt, ss and ff
       (``decks/vtoi_ring.sp``, revision 777b609, schematic), beyond the block's 25% window, and this is open
       as ``vtoi_slope_window`` in ``signoff/pending`` (V-to-I local slope window).
     - The blocks bench prints the local slope at vlo, vref, vhi and the lock voltage. ``bandwidth_low``,
       ``bandwidth_high`` and ``peaking`` at every corner in the sign-off run of revision c314188: 12.71 to
       16.63 MHz and at most 0.38 dB over the three ratios and corners (model on the measured curve).
   * - L4
     - The buffer's bench drove an ideal 40 ps ramp. Driven by the ring at ss, clk_p and clk_n read 48.2% and
       51.6%, and one sigma of one first-stage device moved the duty by 0.7 to 0.8%.
     - high
     - The buffer bench runs the bias block, the V-to-I and the ring, and the first stage is 6:9 fins, its trip
       point below mid-rail (Duty cycle under ring drive). At ss the duty is 50.00% and 49.72% with no
       mismatch (``decks/buffer.sp``, revision 5738844, schematic). One sigma of a first-stage device moved it
       0.36 to 0.37% (revision 805b448, before junction areas, with no later record). The ring's divider and
       dummy taps match the new first stage.
     - The duty bench (``benches/duty_bench.py``) runs the bias block, the V-to-I at the lock voltage, the ring and
       the buffer with 20 fF on each output, with a threshold offset on every device (25 mV for one fin, over
       the root of the fin count) for 30 fixed seeds. At ss the duty stays between 48.00% and 51.57% over both
       outputs and every seed, and reads 49.87% on both outputs without offsets (sign-off run of revision
       c314188, schematic, Testbenches, Duty bench).
   * - L5
     - The notes said that the kit has no flicker noise. The cards set no noise parameters, so BSIM-CMG's
       defaults apply, and an 8-fin 40 nm rvt nmos at 22 µA has a 1/f corner near 300 kHz.
     - medium
     - The notes and row 12 are corrected, and every noise figure says that its flicker comes from the
       model's default parameters.
     - ``decks/vtoi.sp`` and ``decks/bias.sp`` print noise at 10 kHz, 1 MHz and 10 MHz
       (V-to-I converter, Noise).
   * - L6
     - Jitter at ss was led by the V-to-I (2.4 ps) and the bias mirror (1.2 ps), 2.8 ps in all at 14 MHz.
     - medium
     - The V-to-I carries four times the output current at the same gain and centre current, which cuts its
       output noise at ss from 12.8 to 7.55 pA/√Hz at 1 MHz and from 12.0 to 6.74 pA/√Hz at 10 MHz on vn, and
       its own share to about 1.1 ps by scaling (V-to-I converter, Noise). The present netlist gives
       7.98 pA/√Hz at 1 MHz on vn at ss (revision 777b609). An RC on the bias mirror's gate was tried and
       removed, because its resistor's own noise raised the mirror's output noise at 1 MHz (Bias mirror gate
       filter).
     - The jitter row at ss by source (noise view, model estimate, the datasheet, Random jitter). The V-to-I
       gives 1.86 ps and the bias mirror 1.69 ps at ss in the sign-off run of revision c314188, so the V-to-I
       is still the largest source at ss but no longer dominant. At tt both give 1.44 ps, and at ff the bias
       mirror leads with 1.44 ps against 1.33 ps (blocks bench run by hand at revision 0ceb9f3). Doubling
       every flicker density moved the total at ss from 2.27 to 2.29 ps on the ss record of revision 6d2bb0f
       (Noise view, Flicker).
   * - L7
     - The detector path's jitter line was low: kT/C2 with 0.76 settling about 0.9 ps, R1 and R2 about 0.5 ps,
       the vref tap about 0.4 ps at ss.
     - medium
     - Budget line 1.1 ps, total 1.9 ps.
     - The jitter row at ss by source (noise view, model estimate): kT/C2 sampled with the measured settle
       fraction 0.90 ps, R1, R2, the PWM driver and the vmid tap 0.51 ps, the vref tap 0.46 ps in the sign-off
       run of revision c314188, together still a little over the 1.1 ps line.
   * - L8
     - Every drift step moves the transmit clock by several UI (about 11.5 UI at 10 Gb/s within 60 ns).
     - high
     - A band step only while CTRL's step-enable bit is set, with step-pending and the count of steps in
       STATUS. The model moves the output by 3.6 to 9.9 UI a step on the drift records (``make drift``,
       revision 83af13c), less than the plan's 11 UI, because a step moves the lock point from the tap to about
       vmid rather than past it.
     - The drift bench prints ``step_phase_ui_max`` (model), and the band-step bench (``make band-step``)
       measures one step on transistors at ss (10.40 UI, revision c314188). The logic bench's
       ``drift_pending`` case holds lock with steps disabled.
   * - L9
     - CI took about 41 minutes, and the band run on the whole top level 7.5 of the loop bench's.
     - medium
     - The band table runs on the oscillator path alone, and runs ``save`` only what they read. The loop bench
       makes the specification's two runs in place of one long transistor run (Loop bench over its CPU
       budget).
     - ``.ci/run`` prints its wall time: 4199 s on two cores in the CI run of revision c314188, where the loop
       bench took 1317, 1309 and 1272 s of CPU at tt, ss and ff, under the 30 minutes a corner.

Findings while building the noise view, the duty bench and the logic in the loop
--------------------------------------------------------------------------------

These were found by reading the runs of the new benches. None changes the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L10
     - At the model's lock voltage and trim for N = 16 the transistor ring runs at 5.07, 5.10 and 5.12 GHz at
       ss, tt and ff, not 5.00 GHz, because the tuning curve is measured at trims 8, 16 and 31 and read between
       them at the calibrated trim (1.5 to 2.4% off).
     - low
     - None yet. The transistor loop takes up the error in its static phase, and the model's step response
       agrees with the transistor step run within 3.27, 1.72 and 2.94% of the step at tt, ss and ff
       (``model_agreement``, sign-off run of revision c314188). Measuring the curve at the calibrated trim
       would remove it.
     - The blocks bench prints ``noise_ring_ghz`` and the duty bench ``f_nominal_ghz`` at that point.
   * - L11
     - The open band plates start at 0 V in every bench that uses the shared oscillator runs and settle with
       a time constant of about 10 ns, so the band and tuning windows read 0.2 to 1.2 ns after the start carry
       a small bias (0.05% of the period at ss).
     - low
     - None. The bias is far under the band search's 1% resolution. The duty bench starts its plates settled
       (Duty bench start-up). With every wire load doubled at revision 6d2bb0f, before junction areas, band 24
       at ss read 1.6% fast, which made the largest band step 7.7% against 6.1%, and left the chosen band
       unchanged. The largest step at ss is 5.9% in the sign-off run of revision c314188, and the doubled-load
       run started on revision 83af13c misses no row (the verification report, Doubled wire loads).
     - The duty bench prints ``plate_drift_mv_per_ns``, and the blocks bench ``band_step_max_pct``.
   * - L12
     - The Johnson counter has no reset. Started from zero in the transistor loop it sat on 10101, off its
       cycle, for three reference edges, the lock detector judged its first cycles bad, and STATUS showed lock
       one edge after the run ended (``logic_lock`` 0 with ``locked`` 1 at tt).
     - medium
     - In the product the counter rejoins its cycle during the preset wait. The loop bench starts it on
       00000 and runs two edges past the earliest lock (Johnson counter off its cycle at the loop bench's start).
     - The loop bench's ``logic_lock`` against ``locked`` at every corner.
   * - L13
     - With the held voltage fixed, threshold mismatch moves the free-running ring by -8.5 to +10.7%, more
       than one band step.
     - low
     - None needed, because calibration measures the ring on the chip and the loop moves the held node. The
       duty is read at each seed's own frequency.
     - The duty bench prints ``f_low_ghz`` and ``f_high_ghz``.
   * - L14
     - The logic in the loop needs 64 good cycles after WATCH, so the closed transistor run grew from 42 to 70
       cycles, and the loop bench from about 1950 to 2400 to 2570 s of CPU a corner.
     - medium
     - The lock detector's 64 cycles now run only in the settling run on the behavioural ring and divider,
       and the two transistor runs last ten reference cycles each (Loop bench over its CPU budget). The
       two-core CI run of revision c314188 took 4199 s of wall time.
     - ``.ci/run`` prints its wall time, and the loop bench ``cpu_s``: 1317, 1309 and 1272 s at tt, ss and ff
       in the same run.

Findings while building the flow, drift tracking, the crossings and the faults
------------------------------------------------------------------------------

These were found by reading the runs of the window block, the drift case, the flow and the crossings. None
changes the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L15
     - At ff and N = 15 calibration keeps band 0, whose lock point lies 0.103·VDD under vmid, below the lower
       tap, so STATUS shows step pending from lock with no slower band to step to.
     - low
     - None needed. The ff corner is the fastest condition (-40 °C, 0.735 V), so drift can only slow the ring
       and move the held node up into the window. The lock point is inside the fine window and cal_fail stays
       clear. Since the bands were placed again, calibration at ff and N = 15 keeps band 3 at trim 11 with the
       lock point at 0.354 V (records of revision 78196c5, and 3/11 in the sign-off run of revision c314188),
       above the lower comparator's trip of 0.3029 V at ff (window deck, revision e5432c4) and inside the
       window (Step pending at band 0 after calibration at ff, N = 15).
     - The logic bench's case ``lock_15_ff`` logs the band, the lock point and step pending, and ``ring_low``
       at ff reads 3.916 GHz, 0.684 GHz under its limit (sign-off run of revision c314188).
   * - L16
     - The plan's band step moves the lock point from +0.09·VDD to about -0.06·VDD and the output by about
       11 UI. On the model at tt the lock point moves from +0.094 to +0.006·VDD.
     - low
     - None. On transistors at ss one step moved the held node from 0.417 to 0.304 V and the output by
       10.40 UI, and the loop settled in 71.0 ns (``make band-step``, schematic, revision c314188). The held
       node lands 31.5 mV inside the other tap.
     - ``make band-step`` and the drift bench's ``step_phase_ui_max`` (9.9 UI, model, ``make drift`` at
       revision 83af13c).
   * - L17
     - The window comparators have 2-fin input pairs. With 25 mV/√nfin of threshold mismatch (8 seeds at tt,
       ``make window-offset``, schematic) their trip points spread by 38 mV (upper) and 25 mV (lower) one
       sigma, and seed 4 put the upper trip 70 mV low, under vmid, against 63 mV from a tap to vmid. Such a
       part steps the band whenever the lock point sits above vmid, and a step can land past the other
       comparator's trip and step back.
     - high
     - Input pairs of 20 and 24 fins with latches of 10 and 12, dummy inputs that cancel the kick, and a
       buffered pulse. Over 16 seeds the spread is 8.3 and 7.9 mV one sigma at tt and 8.8 and 9.3 mV at ss,
       and the trip nearest vmid lies 45.7 mV from it (``make window-offset``, schematic, revision e5432c4).
     - ``tests/cases/window_offset.json``, the window deck's held kick (at most 0.089 mV, ff), the loop
       bench's spur (-54.99 dBc at tt in the sign-off run of revision c314188) and the drift bench's cases at
       the worst seeds' trip points (R6).
   * - L18
     - A clocked comparator on the held node kicks C2. A kick left in the hold phase moves the ring within
       the cycle and raises the spur.
     - medium
     - The comparators evaluate and reset in a pulse inside the sampler's track window, so every kick is
       shared with C1 and sampled again. The peak kick is at most 4.74 mV and the held part at most
       0.089 mV (``decks/window.sp``, ff, schematic, revision e5432c4).
     - The window deck's kick figures, and the spur row: -59.73 dBc at ss in the sign-off run of revision
       c314188 (loop bench, hold run, schematic). With the earlier 2-fin comparators the spur at ss read
       -60.34 dBc with the window block against -60.35 dBc without it (``signoff sim`` loop at ss).
   * - L19
     - A NAND latch loading the comparator outputs gave about 5 mV of hysteresis.
     - low
     - Minimum inverters buffer both outputs (Window comparator hysteresis from the latch load).
     - The window deck prints the hysteresis at each corner, at most 1.52 mV (revision e5432c4).
   * - L20
     - After synthesis the flow writes the constraint back without ``set_timing_derate`` and
       ``set_input_transition``, so its repairs saw no derate.
     - medium
     - The derate is applied again at every step that times the design, and driving cells replace the
       input transitions (Flow constraint after synthesis).
     - The flow bench times the routed block with the derate. In the two-core CI run of revision c314188 the
       worst checks are hold checks, with 54 ps of slack at the slow corner and 15 ps at the fast one, and the
       setup slack is 161 and 50 ps (the datasheet, Routed logic).
   * - L21
     - Half the period on each side of the host port left the combinational read path from ``addr`` to
       ``rdata`` 218 ps short.
     - low
     - A third of the period on each side (Register read path budget).
     - The flow bench (setup slack 161 ps at the slow corner in the two-core CI run of revision c314188).
       ``rdata`` alone had 718 ps of setup slack at revision 650031f (Register read path budget).
   * - L22
     - A fault on a row of the blocks bench reruns about 800 s of CPU at each corner. Aimed at the bandwidth or
       peaking row, the model-row fault alone would add about 2,400 s and bring a 2-core CI run to about 115
       of its 120 minutes.
     - medium
     - The sampler fault is aimed at the settle bench (11, 11 and 10 s at tt, ss and ff in the two-core CI
       run of revision c314188), whose row ``sample_settle`` binds the plan's rule of 70% settling in one
       sample. The same patch moves the model's peaking to 2.87 dB at ss and 1.94 dB at tt (``signoff sim``
       blocks on a patched copy, model on schematic measurements).
     - The sign-off's faults check, in which each of the five faults turned a passing row into a failing one
       (``sample_settle`` 0.33 to 0.37 with the sampler fault), and ``.ci/run``'s wall time. In the two-core
       CI run of revision c314188 the faults check took 1034 s and the whole run 4199 s (the verification
       report, Planted faults and Run cost).
   * - L23
     - At ss cold the buffer, prescaler and vtoi_ring decks stop on their operating point with NaN on clk, and
       at ff devices with slow passives the V-to-I's local slope strays 30.1% from its value at vref against the
       block's 25% window.
     - low
     - From uic the prescaler divides by 3 at ss cold. The prescaler and buffer decks now start from uic with
       every dynamic node set, and every deck runs at every crossing (R14, Prescaler and buffer decks without
       an operating point at −40 °C). The slope part still holds. At ff_slow_passives the local slope departs
       36.7% from its value at vref (``make crossings``, revision 78196c5), open as ``vtoi_slope_crossing``.
       Not every row is met at every crossing, since the model's peaking at N = 17 at ff_slow_passives is
       2.08 dB against at most 2 dB (blocks bench, revision 4f18abd), open as ``crossing_peaking``.
     - ``make crossings`` (the generated report Crossings) and ``signoff/pending`` (``vtoi_slope_crossing``,
       ``crossing_peaking``).
   * - L24
     - From uic the window block's own taps charge for about 30 ns, so in the loop bench the comparators read
       wrong taps for the first cycles.
     - low
     - The loop bench starts the taps at 0.59 and 0.41 of VDD.
     - The loop bench at every corner.

Review after the third landing
------------------------------

The landings that built the logic, the model, the corners, the jitter and duty views, the flow, the faults,
the crossings and drift tracking were read by five reviewers side by side, each case worked or run. The plan's
changes that followed were read once more by a reviewer given only the specification and the plan (P1 to P5).
No limit was eased. Findings that are still open stand in ``signoff/pending`` under the key named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - No device line carries junction areas, so every junction capacitance is zero. With areas of
       nfin·27 nm × 40 nm and BSIM-CMG's default coefficients, band 31 at vhi at ss falls from 5.70 to
       4.89 GHz, under the 5.4 GHz row.
     - high
     - Every device line carries asej, adej, psej and pdej from one per-fin rule (``spice/junction.sp``),
       BSIM-CMG's default coefficients apply, the bands were placed again (84 fF fixed load, 12 fF unit) and
       the prescaler was resized. Every block deck was run at tt, ss and ff (Junction capacitance left out).
     - ``tests/spice/test_netlists.py`` and every row of the sign-off.
   * - R2
     - The 8-fin bias mirror's mismatch moves band 0 at vlo at ff from 4.54 GHz to 3.92 to 5.26 GHz over 30
       seeds, beyond what calibration can reach at N = 15 and 16.
     - high
     - The bias mirror's output device has 256 fins and its diode 1024 at 640 nm, the V-to-I's input copy has
       64 fins or more with 100 mV of source degeneration, and the bands are placed for the worst seed
       (Band table out of reach under mismatch).
     - The ``reach_band0_vlo`` and ``reach_band31_vhi`` rows (``benches/reach_bench.py``, 16 seeds): band 0 at
       vlo reaches 4.30 GHz at ff and band 31 at vhi 5.78 GHz at ss on the worst seeds (two-core CI run of
       revision c314188).
   * - R3
     - The loop bench took 3143, 3055 and 3242 s of CPU at tt, ss and ff, over 30 minutes a corner, and on
       two cores the sign-off's spec group alone took 7219 s.
     - high
     - The specification's two runs replace the single transistor run: the settling on a behavioural ring
       and divider fitted to the corner's own tuning runs, with the logic in it, then ten reference cycles
       of the whole transistor loop from its lock point, twice (Loop bench over its CPU budget).
     - The loop bench's ``cpu_s`` at every corner, and ``.ci/run``'s wall time under ``taskset -c 0,1``,
       both in the verification report (Run cost): 1317, 1309 and 1272 s at tt, ss and ff, and 4199 s for the
       whole two-core CI run of revision c314188.
   * - R4
     - R1, R2, C1 and C2 were typed into the bench, so a changed C1 in the netlist left the model's peaking
       at 0.37 dB at ss where the true C1 gave about 2.1 dB.
     - high
     - The blocks and loop benches read R1, R2, C1, C2 and the vmid tap's resistors and capacitor by ngspice
       from the netlist that the sign-off hands them, with the corner's factors applied by the netlist
       (``measure/circuit_values.py``). The model carries vmid as a second node through the tap's Thevenin
       resistance.
     - ``tests/measure/test_circuit_values.py``: C1 changed from 1 to 4 pF in a copy of the netlist moves the model's
       peaking at N = 16 on the ss record from about 0.26 to about 4.2 dB, and a missing or unreadable value
       fails.
   * - R5
     - No fault failed a row of the model. The sampler fault fails ``sample_settle``, a schematic row.
     - high
     - A fifth fault, ``sampler_hold_capacitor_slip``, writes C2 as 1 pF, and its row is ``peaking``.
     - The sign-off's faults check: peaking 5.30, 5.80 and 4.31 dB at tt, ss and ff against at most 2 dB
       (two-core CI run of revision c314188).
   * - R6
     - The window comparators' 2-fin input pairs give 25 to 38 mV of trip offset one sigma, against 63 mV
       from a tap to vmid.
     - high
     - Wider input pairs and latches, with dummy inputs that cancel the kick onto the held node and a buffered
       pulse (Window comparators, Offset).
     - The window-offset study over 16 seeds at tt and ss (``make window-offset``, recorded in
       ``tests/cases/window_offset.json``), the window deck's held kick at every corner and crossing, and the
       drift bench, whose cases with band steps run again with the trip points of the worst seeds.
   * - R7
     - A bank with band 20 at 0.997 of band 19 makes drift tracking hunt: 59 steps in 2600 cycles at N = 16
       (logic of revision 777b609).
     - medium
     - The logic keeps the direction of its last step and takes a step the other way only after 64 cycles
       inside both taps, showing step pending until then.
     - The logic bench's ``drift_carry_error`` (two steps upward, then band 21 held locked with step pending
       for 2600 cycles, revision 520fa28) and ``drift_reversal`` (a real reversal is still followed).
   * - R8
     - Over the count phase the gain trim is good to -12.3% and +11.0% at ss and N = 17, not ±8%.
     - medium
     - 144-cycle trim counts with 16-cycle search counts, and a trim step law per side
       (Gain trim error over the count phase).
     - The logic bench's ``trim_count_phase`` (41 count phases at every corner and ratio, trim error between
       -7.09% and +7.57%) and ``trim_worst_loop`` (bandwidth 13.24 to 17.63 MHz and peaking at most 1.23 dB
       at both ends of every sweep), revision 520fa28 (Gain trim error over the count phase).
   * - R9
     - A band just outside the fine window can lock past vlo or vhi with cal_fail clear (tt, evenly spaced
       bands, N = 16: band 0 at +6.87% locks at 0.222 V against vlo at 0.227 V).
     - medium
     - The fine-window test judges the kept band on its 144-cycle count at vref, and ``lock`` stays low while
       the band's count is beyond the fine window.
     - The logic bench's ``fine_window_ends`` and the four ``short_ring`` cases, over count phases (revision
       520fa28, Bands outside the fine window locking past a preset).
   * - R10
     - Model agreement was divided by the absolute initial error, not by the step, so 3.0 to 4.6% read low.
     - medium
     - ``step_error_pct`` is now the largest difference in percent of the step from the start to the lock
       phase, which is the lock phase of the settling run.
     - The ``model_agreement`` row at every corner: 3.27, 1.72 and 2.94% of the step at tt, ss and ff in the
       sign-off run of revision c314188.
   * - R11
     - The logic's lock bit was printed but never judged.
     - medium
     - ``locked`` reads 0 unless the settling run and both transistor runs read locked and the logic shows lock
       without lost at the end of each of them.
     - ``tests/benches/test_loop_bench.py`` and the ``lock`` and ``lock_typical`` rows.
   * - R12
     - The jitter estimate has four small errors (the sampler's kT/C on the held node, noise transients 28 mV
       above the lock voltage, the vn and vp gain not anchored to the measured slope, 20 kicks over 1.6
       cycles), and the reference branch under 10 µW gives more than half the ring's input noise at 1 MHz.
     - medium
     - The held node's sampled kT/C, the noise runs at the measured lock voltage, the vn and vp gain scaled to
       the tuning slope at the lock point, and kicks spaced by the measured period. The bias mirror's
       reference branch runs at four times the output current through a 4:1 mirror. Open in part: FM tones
       injected at vn on transistors agreed with the view within 3.1% before junction areas, and on the final
       circuits find it 17 to 19% low (the verification report, Noise view check).
     - The ``jitter`` row, ``tests/measure/test_noise_runs.py`` and ``signoff/pending`` (``jitter_estimate``).
   * - R13
     - The logic's 2195 cells drew nothing in the power figure.
     - low
     - The flow bench reports the routed logic's power at the typical corner (reported only).
     - The flow bench's ``logic_power_mw``, 0.211 mW in the two-core CI run of revision c314188 (the
       datasheet, Power).
   * - R14
     - Three crossing decks stop on their operating point at ss cold, and the V-to-I's tail leaves saturation
       there (s1 at 45 mV at vlo, tail current ratio 0.815).
     - low
     - The prescaler and buffer decks start from uic with every dynamic node set, and every deck and the
       blocks bench ran at all four crossings (Prescaler and buffer decks without an operating point at
       −40 °C). Three changes to the tail's headroom were run and none kept (V-to-I tail at ss cold). With
       rdeg at 4.8 kOhm s1 is 47.9 mV at vlo and the tail current 0.826 of its value at vref (revision
       777b609), and the case is open as ``vtoi_tail_cold``.
     - The generated report Crossings (``make crossings``, revision 78196c5, blocks again at 4f18abd), and
       ``signoff/pending`` for what the crossings still miss (``vtoi_tail_cold``, ``vtoi_slope_crossing``,
       ``crossing_peaking``, ``window_kick_crossing``).
   * - R15
     - The README's diagram is wrong, there is no pin or hook-up table, the datasheet doubles as a verification
       report, and notes and benches are mixed by kind.
     - low
     - The datasheet is a reference manual with a verification report beside it, each block's design is one
       document in ``doc/design/``, ``doc/notes/`` holds only failure notes, and the tree is split by kind
       (``decks/``, ``benches/``, ``measure/``, ``studies/``) with one shared bench inverter.
     - ``tests/docs/test_readme.py`` holds the README's pin and hook-up tables to ``spice/sigwren.sp`` and
       ``rtl/sigwren_logic.sv`` and its diagram to the top level's blocks. ``tests/spice/test_netlists.py``
       finds one bench inverter in ``decks/``. After the move the two-core CI run of revision 75cfdc6 gave
       SIGNOFF PASS with every figure the same as the run of revision c314188 before it.
   * - P1
     - R2 returning into a weak ladder tap would lift α to 0.63 and add a lag near 9 MHz.
     - high as written
     - The plan was stale: ``spice/ladder.sp`` gives vmid its own 4k/4k string (2 kΩ). The model now reads the
       tap's resistance and capacitor from the netlist as well.
     - ``tests/model/test_model.py``: a stiff tap matches an ideal one, and a weaker tap lowers the bandwidth and
       raises the peaking.
   * - P2
     - D of 20 ± 2 counts gives ±10%, and ±8% needs about 35 counts, which 168-cycle windows give at 2.09 µs.
     - medium
     - The trim counts are 144 cycles with 16-cycle search counts and a step law per side on the 5-bit scale
       (R8). The trim error stays within ±8% over the count phase at every corner and ratio, bandwidth and
       peaking hold at both ends of every sweep, and lock takes 1.786 µs.
     - The logic bench's ``trim_count_phase`` and ``trim_worst_loop`` (revision 520fa28), and the
       ``lock_time`` row of the sign-off run of revision c314188.
   * - P3
     - A ring 0.5% slow might slip once in 200 cycles with early low and never read lost.
     - high if true
     - Refuted on the model (83 to 100 bad cycles a thousand at 0.5 to 1.7% beyond range). Logic cases 0.5% and
       1.5% short on each side were added, and none reads locked at any of 8 count phases.
     - The logic bench's ``short_ring_slow_05``, ``short_ring_slow_15``, ``short_ring_fast_05`` and
       ``short_ring_fast_15`` (``tests/logic/cases.py``, revision 520fa28).
   * - P4
     - Direction memory held until the next calibration would block a real reversal of temperature.
     - high
     - A step against the direction of the last one is taken only after the held voltage has read inside both
       taps for 64 consecutive cycles since that step, and step pending shows until then (R7, Calibration
       logic, Drift tracking).
     - The logic bench's ``drift_reversal`` (a reversal is taken) and ``drift_carry_error`` (no step back on a
       carry-error bank).
   * - P5
     - After a full step the landing point is 21 mV from the far tap, so 12 mV comparators trip there on about
       10% of parts.
     - medium
     - The 63 mV margin is the one for stepping at vmid. A trip at the landing point gives step pending through
       P4's rule, never a step back. Over 16 seeds the trip nearest vmid lies 45.7 mV from it (Window
       comparators, Offset).
     - The window-offset study (``make window-offset``, revision e5432c4, ``tests/cases/window_offset.json``),
       the logic bench's ``drift_carry_error`` (step pending held with ``below`` high, no step back), the drift
       bench's cases at the worst seeds' trips (32 of 32 hold lock, ``make drift`` at revision 83af13c), and
       ``make band-step``, whose step lands 31.5 mV above the lower tap (revision c314188).

Review after the sixth landing
------------------------------

The landings that made the loop bench's two runs, put junction capacitance and mismatch into the circuits,
and sized the window comparators and the calibration for their limits were read by five reviewers side by
side, with held-out corners, band tables and junction coefficients. The plan's changes that followed were
read once more by a reviewer given only the specification and the plan (Q1 to Q5). No limit was eased.
Findings that are still open stand in ``signoff/pending`` under the key named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The transistor runs do not start in lock. With the PWM driver off before the close, C1 discharges
       through R2 toward vmid (at ss, −40 °C, 0.665 V vrc falls from 0.382 to 0.370 V by the close at
       4.7 ns), so the hold run reads its spur during a recovery.
     - high
     - Start vrc at the value it decays from, read from the kick run, and check vrc at the close. Not done
       yet.
     - ``signoff/pending`` (``loop_start_in_lock``).
   * - S2
     - Bandwidth and peaking are judged only at calibration's lock point. At ss with fast passives, N = 16,
       the first cut's curve gives 6.5 MHz with the lock point at the upper drift tap and 4.2 MHz at vhi.
     - high
     - Project rows judge the bandwidth and peaking at the calibrated trim with the lock point moved to each
       drift tap, the worst over N = 15, 16 and 17 at tt, ss and ff. The model takes the local slope of the
       corner's measured curve and the detector's gain at the matching duty (Loop model).
     - The rows ``tap_bandwidth_low``, ``tap_bandwidth_high`` and ``tap_peaking`` of the sign-off, met at tt,
       ss and ff in the eight-core CI run of revision 8ec26f2 (11.27 to 17.61 MHz, at most 0.52 dB),
       ``tests/model/test_lock_points.py``, and the generated report Crossings for the four crossings, with
       what they miss in ``signoff/pending`` (``tap_rows_crossing``).
   * - S3
     - The V-to-I's input stack has no headroom at vlo at ss and −40 °C: s1 sits at 48 mV against the tail's
       72 mV vdsat and the tail carries 0.83 of its current.
     - high
     - Open. A resistor-tailed pair held the chain's slope at ss cold within 12.8% in the half-power trial
       and was not kept with it (Half-power ring and resistor-tailed V-to-I at the drift taps).
     - ``signoff/pending`` (``vtoi_tail_cold``).
   * - S4
     - The sum chain's cascodes leave saturation at ss (Nsum_ref vds 54 to 112 mV against vdsat 113 to
       121 mV).
     - medium
     - Open. ``make vtoi-saturation`` tables every device's vds against vdsat at vlo, vref and vhi, trims 16
       and 31, at tt, ss and ff. rvt sum references under cascodes gated from sum_n put every sum-chain
       device but Nsink_p in saturation at every corner, at 7 to 9% less slope (V-to-I sum cascodes), and
       are not yet in the product.
     - The generated report V-to-I saturation (revision d7469ce), and ``signoff/pending``
       (``vtoi_cascodes``).
   * - S5
     - The ring takes 61% of the power (2.03 of 3.32 mW at tt) for under 5% of the jitter's variance.
     - medium
     - Open. Three half-power attempts were recorded: a resistor-tailed V-to-I, the product's V-to-I with
       half-current outputs (2.23 mW with the logic, 2.50 ps at ss) and the V-to-I at half current
       (2.02 mW, 3.83 ps). Each met every specification row of the blocks bench and failed the drift-tap rows
       at ss, since the chosen band sits below the target there and the trim's fitted upper-side factor sets
       a code near the top of the scale (Half-power ring on the product's V-to-I). The half-power ring waits
       for the trim at the drift taps.
     - The goal rows ``power_goal`` (2.5 mW with the routed logic) and ``jitter_goal`` (2.5 ps), and
       ``signoff/pending`` (``ring_half_power``, ``jitter_goal``).
   * - S6
     - With CJS and CJSWS doubled, band 31 at vhi at ss falls from 5.86 to 5.43 GHz (5.36 GHz on the worst
       of 16 seeds), and the prescaler's mc window to 1.48 cycles.
     - medium
     - ``make junctions`` runs the ring, prescaler, reach and duty benches with the junction estimate doubled.
       The prescaler's output buffer, q1 pull-up and mc pull-up were widened, with no added load on clk
       (Prescaler mc window with the junction estimate doubled). The band placement stays with the ring.
     - ``make junctions`` (the generated report Junction report, revision fffa6a3): band 31 at vhi at ss
       5.431 GHz and 5.356 GHz on the worst seed at 2x, mc window 1.548 cycles, and ``signoff/pending``
       (``junction_margin``) for the duty bench at 2x.
   * - S7
     - The band search keeps the farther band on a tie (ff table with bands 3 and 4 equal, N = 15, ring 1%
       fast: band 1 at −2.7% at vref is kept over band 2 at −0.4%).
     - medium
     - Settle a tie on the long count at vref. Not done yet.
     - ``signoff/pending`` (``band_tie``).
   * - S8
     - The gain trim's step factors are fitted to the sign-off corners. At ss with fast passives they ask
       for codes 41 to 46, clamp at 31 and set cal_fail on a loop of 13.0 and 15.2 MHz.
     - medium
     - Take both trim counts at the drift taps, with no fitted factor (Q2). Not done yet.
     - ``signoff/pending`` (``trim_at_taps``, ``crossing_peaking``).
   * - S9
     - Every model run locks at exactly 559 cycles, and one bad detector cycle gives up to 623 cycles, so
       the lock time is one glitch from the 2 µs row.
     - medium
     - A shorter schedule (Q1). Not done yet.
     - ``signoff/pending`` (``lock_worst_path``).
   * - S10
     - The noise view reads its vn and vp sensitivities over different windows while the ring's frequency
       still drifts at fixed vn and vp, so the split between them is wrong (the total moves little).
     - low
     - Difference each probe against the unprobed run over the same window, and inject a tone at vp in the
       end-to-end check. Not done yet.
     - ``signoff/pending`` (``jitter_estimate``).
   * - S11
     - Decks test circuits that are not the design: the swallow deck divided with a stand-in prescaler, and
       the V-to-I deck loaded vn and vp with 8-fin replicas, whose current the datasheet gave as I_center.
     - low
     - The swallow deck divides through ``spice/prescaler.sp``. The V-to-I deck loads vn and vp with the
       product ring, buffer and prescaler, and I_center is the drain current of Ncentre (203 µA at tt).
     - ``decks/swallow.sp`` at tt, ss and ff (Swallow counter, Results), ``decks/vtoi.sp`` at tt, ss and ff
       (V-to-I converter, Testbenches), and ``signoff/pending`` (``vtoi_cascodes``) for ss cold, where the deck
       finds no operating point.
   * - S12
     - The loop bench passes the logic program to ngspice by an absolute path, which ngspice lowercases, and
       the bias comment said the resistor sets the current while it drops 45% of the supply.
     - low
     - The bias comments and design section give the current as (VDD − vgs − switch drop)/R with its
       measured spread (59, 76 and 103 µA in the reference branch at ss, tt and ff). The relative path is not
       done yet.
     - ``decks/bias.sp`` at tt, ss and ff (Bias mirror, Results), and ``signoff/pending``
       (``loop_start_in_lock``) for the path.
   * - Q1
     - Two bad detector cycles and a tie cannot fit inside 2 µs (559 + 2 × 64 = 687 cycles; a tie's extra
       count adds 148 more).
     - high
     - The worst path is a tie and one bad cycle inside 625 cycles, by shorter trim counts, the bias settled
       during the preset and the lock count started at the close. Not done yet.
     - ``signoff/pending`` (``lock_worst_path``).
   * - Q2
     - A trim count a small step from vref holds about 9 counts of difference, so one count of phase error is
       ±22%.
     - high
     - Both trim counts at the drift taps, about 40 counts apart. Not done yet.
     - ``signoff/pending`` (``trim_at_taps``).
   * - Q3
     - A part can sit at vlo or vhi while a step waits with step enable clear, where nothing is judged.
     - high
     - The ``rail_`` rows judge the bandwidth and peaking with the lock point at vlo and at vhi, as S2 does at
       the taps. Shaping the V-to-I's curve for the extreme slopes is open with the V-to-I's redesign.
     - The rows ``rail_bandwidth_low``, ``rail_bandwidth_high`` and ``rail_peaking`` of the sign-off, met at tt,
       ss and ff in the same run (9.30 to 17.31 MHz, at most 0.81 dB), and
       ``signoff/pending`` (``tap_rows_crossing``) for the crossings.
   * - Q4
     - A ratio write restarts calibration, so a same-band relock row for the saturated PFD would time a
       recalibration, and inside the fine window the three-state loop never slips.
     - medium
     - In the saturated mode a ratio write keeps band and trim, and the mode is judged on steps beyond where
       the three-state detector slips. Not built yet.
     - ``signoff/pending`` (``saturated_pfd``).
   * - Q5
     - Halving the V-to-I's output copies at the same gm/ID raises their relative noise by √2, taking the
       V-to-I's share from 1.9 to about 2.5 ps.
     - medium
     - The output copies stay at their references' gm/ID, since their gate voltage comes from the sum devices,
       whose headroom at vhi and trim 31 at ss is spent. With half-current outputs the V-to-I's share at ss
       was 1.58 ps and the total 2.50 ps (Half-power ring on the product's V-to-I), not kept.
     - ``signoff/pending`` (``ring_half_power``).
   * - S13
     - A later count-phase sweep of the model shows the Results tables' bandwidth and peaking hold at one
       count phase; nothing said the gain trim moves them with it.
     - low
     - Both Results sections say so.
     - The datasheet and README, Results.
