Sigwren verification report
===========================

Sigwren is signed off by ``signoff run signoff/sigwren.toml``, a configuration of kind models, because no
analog block is drawn. It runs the loop, blocks, logic, duty, flow, settle, reach and drift benches at tt, ss
and ff where their rows bind, holds every figure to the limits of ``signoff/sigwren.limits.toml`` and applies
the five planted faults to copies of the project. The two-core CI run of revision c314188 (``.ci/run`` on a
clean clone with an empty HOME, under ``taskset -c 0,1``) ended SIGNOFF PASS with no row missed, and its
figures are the results table of the Sigwren datasheet (Results).

The runs below were made outside the sign-off, except where a section names the CI run. Schematic figures are
from hand-written SPICE with the junction estimate below and 0.15 fF of wire load on every local net. Model
figures are from the loop model on schematic measurements.

Planted faults
--------------

Each fault is a patch in ``tests/faults/``, a slip that a designer could make, and the sign-off applies it to a
copy of the project and reruns the row it names. Each turned a passing row into a failing one.

.. list-table:: Planted faults (faults check of the two-core CI run of revision c314188; schematic, model on schematic measurements, and routed layout with extracted parasitics)
   :header-rows: 1
   :widths: 22 30 18 30

   * - Fault
     - Slip
     - Row that fails
     - Figure with the slip
   * - ``sampler_switch_length_slip``
     - the sampler's track switch drawn 200 nm long for 20 nm, in both devices
     - ``sample_settle``, settle bench
     - 0.33 to 0.37 against at least 0.7 (0.80 to 0.83 without it)
   * - ``sampler_hold_capacitor_slip``
     - the sampler's hold capacitor C2 written as 1 pF for 100 fF, copied from C1's line
     - ``peaking``, blocks bench at every corner
     - 5.30, 5.80 and 4.31 dB at tt, ss and ff against at most 2 dB (0.29, 0.38 and 0 dB without it)
   * - ``buffer_input_ratio_slip``
     - the buffer's input inverter with its fin counts swapped, 9:6 for 6:9
     - ``duty_low``, duty bench at ss
     - 43.83% against at least 47% (55.56% against at most 53% on the high side)
   * - ``logic_drift_run_short``
     - the logic's drift run one cycle short, 31 for 32
     - ``logic_bench``, logic bench
     - 11 failing cases against none
   * - ``layout_window_units``
     - the slow sampler window written in ns (0.46) in a constraint whose times are in ps
     - ``slack_slow``, flow bench
     - -0.293 ns against at least 0

The switch-length slip also moves a model row. In an earlier ``signoff sim`` run of the blocks bench on a
patched copy, the model's peaking rose to 2.87 dB at ss, past its 2 dB limit (Model-row fault). That run names
no revision.

Crossings
---------

Every block deck and the blocks bench were run once, outside CI, at the four crossings of the specification's
ranges (``make crossings``, ``studies/crossings.py``, seven runs at once, revision 108bc84). Deck figures are from
the schematic and the loop rows from the model on schematic measurements. The blocks bench gave the same
figures as its run at revision 4f18abd, since no block it measures has changed. The generated report Crossings
(``make crossings``) gives every deck's figures and rules.

.. list-table:: Rows at the crossings (blocks bench at revision 108bc84; the worst value where a row has several)
   :header-rows: 1
   :widths: 22 15 15 15 15 18

   * - Row
     - ss_cold
     - ff_hot_low
     - ff_slow_passives
     - ss_fast_passives
     - Worst margin
   * - ring_low (GHz)
     - 1.623
     - 3.072
     - 2.788
     - 1.988
     - 1.528
   * - ring_high (GHz)
     - 6.634
     - 9.808
     - 11.81
     - 6.689
     - 1.234
   * - band_overlap (MHz)
     - 280.7
     - 304.8
     - 1042
     - 123.6
     - 123.6
   * - bandwidth (MHz)
     - 12.94 to 14.68
     - 17.08 to 18.84
     - 11.75 to 19.75
     - 10.93 to 15.24
     - 2.93
   * - peaking (dB)
     - 0.526
     - 0.082
     - 2.083
     - 0
     - -0.083 (missed)
   * - lock_time (µs)
     - 1.786
     - 1.786
     - 1.786
     - 1.786
     - 0.214
   * - jitter (ps)
     - 2.44
     - 1.94
     - 4.51
     - 2.16
     - 0.49
   * - tap_bandwidth (MHz)
     - 13.37 to 16.26
     - 15.31 to 21.92
     - 7.107 to 21.19
     - 7.496 to 22.56
     - -0.893 (missed)
   * - tap_peaking (dB)
     - 1.249
     - 0.650
     - 2.151
     - 0.766
     - -0.151 (missed)
   * - rail_bandwidth (MHz)
     - 15.75 to 19.77
     - 10.98 to 23.93
     - 4.94 to 20.83
     - 4.781 to 29.25
     - -4.25 (missed)
   * - rail_peaking (dB)
     - 2.889
     - 1.393
     - 1.730
     - 3.164
     - -1.164 (missed)
   * - band, trim at N = 16
     - 27, 15
     - 15, 24
     - 14, 4
     - 26, 21
     -

Every deck but one runs at every crossing. The prescaler and buffer decks start from uic with every dynamic
node set, and the swallow deck, which now divides through the product's prescaler, counts every ratio exactly
at each crossing's top frequency. The misses stand in ``signoff/pending``:

- At ff_slow_passives the model's peaking at N = 17 is 2.08 dB, over its 2 dB limit, because the gain trim's
  upper-side step, fitted at the sign-off corners, ends at trim 9 where the V-to-I's local slope is 36.7% off
  its value at vref (``crossing_peaking``, ``vtoi_slope_crossing``).
- The drift-tap rows miss at three crossings: the rails peak 2.89 dB at ss_cold, the taps give 7.11 MHz and
  2.15 dB and the rails 4.94 MHz at ff_slow_passives, and at ss_fast_passives, where the trim clamps at 31 for
  N = 15 and 17, the taps give 7.50 MHz and the rails 4.78 to 29.2 MHz and 3.16 dB (``tap_rows_crossing``).
- At ss_cold the V-to-I's tail leaves saturation at vlo (``vtoi_tail_cold``), and the chain deck of the V-to-I
  and ring now stops there on its transient operating point, with NaN node voltages, where it gave a 91.1%
  slope departure at revision 78196c5 (``vtoi_slope_crossing``).
- At ff_hot_low the lower window comparator leaves 0.119 mV of kick on the held node against the crossing
  rule's 0.1 mV (``window_kick_crossing``).

Doubled wire loads
------------------

Nothing analog is drawn on ASAP7, so the layout's part in Sigwren is its wire load. Every local net carries
0.15 fF in the sign-off. ``make wireload`` (``studies/wireload.py``) ran the blocks, loop, duty and logic
benches at every corner with every wire load doubled to 0.30 fF and set each row beside the two-core CI run of
revision c314188 (schematic, and model on schematic measurements). The doubled run was started on revision
83af13c, and the logic's lock hold-off changed to that of c314188 while it ran, which moves no figure at the
three corners. The generated report of ``make wireload`` (``doc/reports/wireload.rst``) gives every row's
figure and margin at both loads.

No row is missed with doubled wires. The largest moves are in the loop at ss, where calibration picks a
different trim with the heavier load. There the largest bandwidth rises by 2.1 MHz to 15.4 MHz and the peaking
by 0.41 dB to 0.80 dB. The highest band at ss is 31 MHz slower, because the ring's stage nodes carry more wire,
and the spur rises by at most 0.56 dB. The flow bench was not in the run, so ``slack_slow``, ``slack_fast``
and ``route_violations`` have no figure at 2x. The window, settle, reach and drift benches were not run with
doubled wires either.

Junction estimate
-----------------

Every transistor in ``spice/`` and in the decks carries its source and drain junction areas and perimeters
from one rule per fin (``spice/junction.sp``): nfin·27 nm × 40 nm of area and nfin·27 nm + 80 nm of perimeter,
the gate edge left out. The ASAP7 model cards set no junction coefficients, so BSIM-CMG's defaults apply to
every figure of the datasheet and of this report (CJS 5e-4 F/m² and CJSWS 5e-10 F/m, with CJSWGS at zero).
Flicker noise likewise comes from BSIM-CMG's default noise parameters.

``make junctions`` (``studies/junctions.py``) runs the ring and prescaler decks at tt, ss and ff and the reach
and duty benches with the rule's ``junction_scale`` at 1 and at 2. Doubling every area and perimeter gives
exactly the capacitance of CJS 1e-3 F/m² and CJSWS 1e-9 F/m. In its run at revision fffa6a3 (the generated
report Junction report, schematic) the top end moves most: band 31 at vhi at ss falls from 5.86 to 5.43 GHz,
31 MHz over the 5.4 GHz row, and to 5.36 GHz on the worst of 16 seeds, 43 MHz over 5.3125 GHz. Band 0 at vlo
at ff moves 1.7%. The prescaler's mc window at ss falls from 1.620 to 1.548 cycles, over its 1.5 since its
output buffer and pull-ups were widened (it read 1.483 at revision 77da0ac). The duty bench cannot run at 2x,
because it takes its band and lock voltage from the committed ss record and the ring then runs at 4.65 GHz.
That stands in ``signoff/pending`` (``junction_margin``).

Drift cases and band step
-------------------------

On the typical process the ring of one band moves 21 to 26% with supply alone and 9 to 13% with temperature
alone (schematic records of the four extremes, ``make drift-tables``), while the window comparators' taps at
vmid ± 0.09·VDD leave about ±3 to ±4% of the fine window. The band steps that follow were chosen over a steadier
bias (Drift after calibration).

The drift bench (``benches/drift_bench.py``) runs the model from reset at one extreme and moves the die to the
opposite extreme of both temperature and supply over 100 µs while locked, along both diagonals and in both
directions. The cases with band steps run once with the comparators tripping at their taps and again with the
trip points of the worst window-offset seeds (``tests/cases/window_offset.json``). Those are, at tt and at ss,
the seeds with the lowest and the highest upper trip and with the lowest and the highest lower trip, each seed
with both of its comparators. The ``drift_lock`` row of the two-core CI run of revision c314188 is 1.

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

One band step was run on the closed transistor loop at ss, where the band step is largest and the detector
gain lowest (``make band-step``, ``studies/band_step.py``, schematic, revision c314188). The loop was locked on
band 28 at trim 18 with the reference 0.89% fast (309.7 MHz), which stands in for a drift and puts the held
node over the upper tap, and the band pins were stepped to 29 on a reference edge after the loop closed.

.. list-table:: One band step on transistors at ss (band-step bench, schematic, revision c314188, 928 s of CPU)
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before the step
     - After settling
   * - Held node
     - 0.417 V
     - 0.304 V
   * - ``above``, share of cycles high
     - 1
     - 0
   * - ``below``, share of cycles high
     - 0
     - 0
   * - Locked
     - 1
     - 1

The step moved clk_p by 10.40 UI at 10 Gb/s (10.40 UI on the divided clock), against 11.24 UI that the model
gives for the same step, and the loop settled within 71.0 ns. The held node lands 31.5 mV above the lower tap
(0.273 V), so the step does not call for a step back.

Mismatch runs
-------------

Every mismatch run gives each device a threshold offset through ``delvtrand``, drawn with a sigma of 25 mV for
one fin and scaled as one over the root of its fin count, from fixed seeds.

Band reach
~~~~~~~~~~

The reach bench (``benches/reach_bench.py``) judges each end of the band table on the worst of 16 seeds, since
one shared current sets the whole table. In the two-core CI run of revision c314188 (schematic), band 0 at vlo
and trim 16 on the fastest seed ran at 4.30 GHz at ff against at most 4.6875 GHz, and band 31 at vhi on the
slowest seed at 5.78 GHz at ss against at least 5.3125 GHz. Both are rows of the project's own configuration.

Duty cycle
~~~~~~~~~~

The duty bench (``benches/duty_bench.py``) runs the bias block, the V-to-I converter, the ring and the buffer
with 20 fF on each output, with no duty trim, over 30 seeds (1 to 30) at the band, trim and lock voltage that
the model's calibration chooses on the corner's committed blocks record (Testbenches).

.. list-table:: Duty of clk_p and clk_n over 30 seeds (schematic; ss from the two-core CI run of revision c314188, tt and ff from ``signoff sim signoff/sigwren.toml duty --corner tt`` and ``--corner ff`` at revision 0ceb9f3, whose clock path is the same, since the sign-off runs the bench only where its rows bind)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest duty (%)
     - 48.34
     - 48.00
     - 48.82
     - at least 47 at ss
   * - Highest duty (%)
     - 51.69
     - 51.57
     - 51.33
     - at most 53 at ss
   * - Without offsets, clk_p and clk_n (%)
     - 49.94, 50.19
     - 49.87, 49.87
     - 50.21, 50.02
     -

At ss the lowest duty has a margin of 1.00 point and the highest 1.43 points. Seed 29 gives the lowest duty
and seed 11 the highest at every corner.

Window offset
~~~~~~~~~~~~~

``make window-offset`` (``studies/window_offset.py``, schematic, revision e5432c4) ramps two copies of each
seed's window block through its taps (Window comparators). Over seeds 1 to 16 the trip points spread by
8.3 mV (upper) and 7.9 mV (lower) one sigma at tt, and by 8.8 and 9.3 mV at ss, against 63 mV from a tap to
vmid. The worst of these seeds are the trip points of the drift cases above.

Noise view check
----------------

The noise view turns the V-to-I converter's, the bias mirror's and the vref tap's device noise into the ring's
frequency noise through frozen ``.noise`` decks. There the ring's frequency is the sensitivity to vn times
v(vn) plus the sensitivity to vp times v(vp), averaged over instants of the cycle and scaled by
``noise_gain_scale`` onto the tuning slope at the lock voltage (Noise view). The check drives the same chain
with a known current and compares its prediction with a transistor transient of the free-running ring.

``studies/noise_check.py`` takes a blocks record at ss with its noise entry and runs the oscillator path at the
record's lock point (band, trim and ``hold_start_v``), with the sampler open as in the noise runs. A sine current
of 10 uA amplitude is injected into vn from 2 ns, at 1 MHz in one run and at 10 MHz in another, and a third run
has no injection. Every transient uses trap integration at the benches' 0.993 ps maximum step and runs to
60 ns. Each cycle's frequency on clk_p, less that of the run without injection, is fitted with a cosine and a
sine of the tone from 4 to 58 ns, which gives the deviation's amplitude and phase. The 1 MHz window covers 0.054
of the tone's period, so that reading rests mostly on the part in phase with the current.

The prediction comes from the frozen decks at four instants of one cycle of the run without injection, each
with an AC current of 1 A into vn and the held node's source silent. The mean of v(frequency) is scaled by
``noise_gain_scale`` and by the injected current. No device noise enters the check, so the default flicker
parameters play no part in it. The script fails if the held node leaves the lock voltage by more than 2 mV in
any of the three runs.

The check was run on the circuits of the sign-off, schematic at ss, revision 0ceb9f3, with every junction term
in place (``make noise-check RECORD=tests/cases/blocks_ss.json``, record from the blocks bench at that
revision: band 29, trim 19, 0.3222 V, ``noise_gain_scale`` 0.973). The held node stayed at 0.3222 V in all
three runs.

.. list-table:: Noise view against FM tones on transistors (schematic at ss, revision 0ceb9f3)
   :header-rows: 1

   * - Tone
     - Measured deviation
     - Predicted deviation
     - Measured over predicted
     - Phase, measured against predicted
     - Predicted without the gain scale
   * - 1 MHz
     - 21.15 MHz
     - 17.71 MHz
     - 1.194
     - +0.07°
     - 18.20 MHz
   * - 10 MHz
     - 20.71 MHz
     - 17.71 MHz
     - 1.170
     - −0.02°
     - 18.20 MHz

The view under-predicts the ring's response to a current at vn by 17 to 19%, and the frozen decks alone by 14
to 16%, while the phase still agrees. The gain scale cannot account for it, since it corrects the common scale
of the vn and vp sensitivities from the held node, which moves both, and this check moves vn alone. The
probable cause is the split between the two sensitivities, which the view solves from 8 uA probes on vn and vp
and which moved with the resized ring (the vp sensitivity rose from -2.46 to -3.32 GHz/V at ss). On the
circuits of revision 0f5c7e0, with the junction rule's areas and perimeters set to zero, the same check agreed
within 3.1% in amplitude and 0.1° in phase (ratios 1.031 and 1.008), and revision 961d0d5, with rdeg at 8 kOhm,
gave ratios of 1.191 and 1.167.

If every V-to-I, bias and vref share is raised by 19%, the jitter at ss of the same record rises from 2.83 ps
to about 3.3 ps, still under the stretch limit of 4 ps. The error stays open as ``jitter_estimate`` until the
view's split is checked on vp as well and corrected.

The jitter at ss rose from 2.31 ps in the run of revision a17519d, although the bias mirror's reference branch
now runs at four times the output current through a 4:1 mirror and its flicker at 1 MHz fell from 1210 to
20 Hz²/Hz of ring frequency. Two changes raised it. The four corrections of the view together add about 0.1 ps
(2.31 to 2.43 ps on the circuits without junction areas). With junction capacitance the ring at band 29 is more
starved on its p side, so its vp sensitivity rose as given above and every thermal share that reaches vp rose
with it.

``make noise-check`` runs the script outside CI on the last blocks record at ss (``RECORD`` names another) and
writes the runs to ``build/noise_check``.

Tree move
---------

The testbench folder was split by kind at revision 754a58d (``decks/``, ``benches/``, ``measure/`` and
``studies/``), and the seven decks that defined bench inverters of their own now share ``decks/inverter.sp``,
a 3-fin inverter whose fin count an instance can set (the window deck's reference receiver keeps its 2 fins).
No block, bench setting or limit changed.

Each of the seven decks was run at tt before (revision f417511) and after (revision 754a58d) the move
(``make deck``, schematic, one ngspice thread a run). The bias, ring, swallow, vtoi, vtoi_ring and window decks
printed the same figures to the last digit. The sampler deck differed in four of its figures: ``start`` and
``step_frac`` in the seventh digit (0.8431648 against 0.8431647), and ``swing_tap`` and ``vref_ripple_mv``,
which sit at the solver's floor of about 1e-11 V, by 0.4%. The inverter's devices now come after the blocks
in the deck, so the matrix is ordered differently.

The blocks bench at tt was also run on both revisions side by side under ``signoff sim`` (two cores each).
Both printed the same figures, and they took 1145 and 1148 s of CPU. The blocks bench at tt took 384 s of CPU in
the CI run of revision c314188, so the machine of these runs is about three times slower than that run's, and
CPU figures from the two machines are not comparable.

Open items
----------

Every row or part that is not met or not built stands in ``signoff/pending`` with its reason, and CI prints
the list. No release is cut while one stands.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Key
     - What it holds
   * - ``vtoi_slope_window``
     - the V-to-I's local slope at trim 16 departs from its value at vref by 27.1, 27.2 and 34.9% at tt, ss and
       ff (``vtoi_ring`` deck), beyond the block's 25% window, with three recorded attempts of which none is kept
   * - ``vtoi_slope_crossing``
     - the same slope at the four crossings, 91.1, 27.0, 36.7 and 41.5% (``make crossings``, revision 78196c5),
       with the same attempts
   * - ``crossing_peaking``
     - the model's peaking of 2.08 dB at N = 17 at ff_slow_passives (blocks bench at the crossing, revision
       4f18abd), whose cause was not isolated by a run, with no attempt at a fix recorded
   * - ``vtoi_tail_cold``
     - the V-to-I's tail leaving saturation at vlo at ss_cold (tail current 0.826 of its value at vref, revision
       777b609), with three recorded attempts on the earlier netlist that reached 0.86, 0.89 and 0.86 against
       0.81 there
   * - ``window_kick_crossing``
     - the lower window comparator's held kick of 0.119 mV at ff_hot_low against the crossing rule's 0.1 mV
       (window deck, revision 78196c5), with the sizings and dummies tried
   * - ``jitter_estimate``
     - the noise view's error for a current at vn (Noise view check, revision 0ceb9f3) and the correction still
       to be made on the vn and vp split
   * - ``ci_two_core_time``
     - the two-core CI run of revision 2214210 took 6191 s of wall time against 90 minutes (Run cost)
   * - ``tap_rows_crossing``
     - the drift-tap rows that the crossings miss (the generated report Crossings)
   * - ``ring_half_power``
     - power with the routed logic of 3.53 mW at tt against the goal of 2.5 mW, and three half-power attempts,
       the best at 2.23 mW, that failed the drift-tap rows at ss through the gain trim's fitted factors
       (Half-power ring on the product's V-to-I)
   * - ``jitter_goal``
     - jitter at ss of 2.82 ps against the goal of 2.5 ps, and 2.50 ps in the half-power attempt not kept
   * - ``junction_margin``
     - the duty bench that cannot run with the junction estimate doubled, and the small margin of band 31 at
       vhi at ss there (Junction estimate)
   * - ``vtoi_cascodes``
     - the V-to-I's sum chain out of saturation at ss and trim 31, and no operating point at ss cold (the
       generated report V-to-I saturation)
   * - ``loop_start_in_lock``
     - vrc started at its value at the close rather than where it decays from, and the logic program's
       absolute path
   * - ``band_tie``
     - a tie between the final band and its neighbour, which keeps the farther band
   * - ``trim_at_taps``
     - the gain trim's step factors fitted to the sign-off corners
   * - ``lock_worst_path``
     - the worst lock path, a tie and one bad detector cycle, not yet shown inside 2 µs
   * - ``saturated_pfd``
     - the saturated PFD mode, not built

Run cost
--------

Every transient runs at a 0.993 ps step, since a 3.93 ps step at ff let one failed Newton iteration turn every
node into NaN, and a 3.97 ps step stopped the settling run at ff. ngspice spends nearly all of its time in the
BSIM-CMG devices, about 4.9 s of CPU for each nanosecond of the whole top level at ff and 1.7 s with the ring,
buffer and divider behavioural (Loop bench over its CPU budget). The loop bench therefore settles the loop on
the behavioural ring and divider and runs the whole transistor loop for only two runs of ten reference cycles,
after a 9.6 ns open-loop run that measures the held node's power-up kick. It runs two ngspice runs at a time
(``SIGWREN_WORKERS``).

.. list-table:: CPU of each bench in the two-core CI runs of revisions 75cfdc6 and c314188 (s)
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 18

   * - Bench
     - tt
     - ss
     - ff
     - tt, c314188
     - ss, c314188
     - ff, c314188
     - Runs at
   * - loop
     - 1742
     - 1752
     - 1783
     - 1317
     - 1309
     - 1272
     - every corner
   * - blocks
     - 484
     - 614
     - 510
     - 384
     - 492
     - 385
     - every corner, the noise view at ss alone
   * - reach
     -
     - 210
     - 248
     -
     - 164
     - 198
     - ss and ff, where its rows bind
   * - duty
     -
     - 265
     -
     -
     - 196
     -
     - ss, where its rows bind
   * - settle
     - 19
     - 15
     - 14
     - 11
     - 11
     - 10
     - every corner
   * - flow
     - 497
     -
     -
     - 361
     -
     -
     - no analog corner
   * - drift
     - 93
     -
     -
     - 61
     -
     -
     - no analog corner

Both runs were made by ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``, with CI set and
a read-only copy of shared/ beside the clone, on different machines. The logic bench prints no ``cpu_s``. Each
planted fault reruns its own row once: the blocks bench at three corners for ``sampler_hold_capacitor_slip``,
the settle bench at three corners, the duty bench at ss, the logic bench and the flow.

In the run of revision 75cfdc6 the sign-off's spec group took 4199 s and its faults check 1392 s, and the whole
run 5625 s of wall time. That is over the 90 minutes that a two-core machine allows. The six other cores of the
machine ran other simulations throughout, and the same benches ran about a third faster in the run of revision
c314188 on another machine, whose spec group took 3148 s, faults check 1034 s and whole run 4199 s. A run of
revision 754a58d on a machine about three times slower than that one stopped when the drift bench passed its
5-minute time-out (Drift bench time-out), and the drift bench now has 20 minutes.

The two-core CI run of revision 2214210, on a clean clone of the same machine with other simulations on up to three
of its other six cores, took 6191 s of wall time: 4674 s for the spec group and 1471 s for the faults check.
Its benches took, in s of CPU, 1893, 1931 and 2025 for the loop bench at tt, ss and ff, 529, 666 and 545 for
the blocks bench, 232 and 320 for the reach bench at ss and ff, 278 for the duty bench, 549 for the flow,
112 for the drift bench and 16 to 17 for the settle bench at each corner. The loop bench spends about 500 s
of each corner remeasuring the blocks record that the blocks bench also measures. Its corners took 6 to 11%
more CPU than in the eight-core run below, where two benches of two ngspice runs each did not share two
cores; that cause was not isolated by a run (CI over 90 minutes on two cores). That is over the 90 minutes, and stands in ``signoff/pending``
(``ci_two_core_time``).

The eight-core CI run of revision 8ec26f2, on a clean clone of the same machine as the run of revision 75cfdc6
with no other load, took 2633 s of wall time: 1596 s for the spec group with its 30 rows and 999 s for the
faults check. That is inside CI's 120 minutes and over its aim of 30.

The eight-core CI run of revision 875ab8c, which changed documents only, took 5351 s of wall time on a clean
clone with an empty HOME: 3044 s for the spec group and 2221 s for the faults check, with SIGNOFF PASS. Every
bench took 1.5 to 2.2 times the CPU of the two-core run of revision 2214210: 3519, 3508 and 3595 s for the loop
bench at tt, ss and ff, 973, 1221 and 1011 s for the blocks bench, and 1052 s for the flow, which runs no
ngspice. With no circuit, bench or logic changed between the two, that points to a slower machine; the cause was
not isolated by a run.

No eight-core run of revision c314188 is recorded. An earlier eight-core CI run, of revision 2787456,
took 3920 s of wall time, with the loop bench still running a single transistor run at each corner, so it does
not stand for the present benches.
