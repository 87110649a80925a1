Testbenches
===========

The sign-off runs eight command benches from ``signoff/sigwren.toml``. Each prints its figures as
``name = value`` lines and exits non-zero when a tool is missing, a run fails or a result cannot be read. The
benches that simulate transistors read their corner from the environment that the sign-off sets.

=======  ==============================  ================================  ==================================================
Bench    Command                         Corners                           Gives
=======  ==============================  ================================  ==================================================
blocks   ``benches/blocks_bench.py``     every corner, noise view at ss    band table, tuning curve, detector, sampler, model
                                                                           figures, random jitter
loop     ``benches/loop_bench.py``       every corner                      closed loop with the logic in it: lock, spur,
                                                                           power, agreement with the model
duty     ``benches/duty_bench.py``       ss, where its rows bind           duty cycle under mismatch
settle   ``benches/settle_bench.py``     every corner                      share of a step that one sample takes
reach    ``benches/reach_bench.py``      ss and ff, where its rows bind    end bands under mismatch
logic    ``benches/logic_bench.py``      none                              RTL in closed loop with the model, reset test
flow     ``benches/flow_bench.py``       none                              routed logic (Logic flow)
drift    ``benches/drift_bench.py``      none                              drift cases on the model (Drift after calibration)
=======  ==============================  ================================  ==================================================

Run settings
------------

Every transient of the blocks, loop, duty, settle and reach benches runs with trapezoidal integration and a
maximum step of 0.993 ps (``STEP`` in ``measure/runs.py``). Longer steps let one failed Newton iteration at ff
turn every node into NaN. The runs of one bench go two at a time (``SIGWREN_WORKERS``), and ``cpu_s`` counts the
bench's own process and every ngspice run. A run fails when its log holds an error or a time-step stop, or when
it ends short of its stop time.

Every oscillator and closed-loop run starts with ``uic`` and the supply already up, because the operating point of
the oscillator path and of the closed loop does not converge. These nodes are preset by ``.ic``:

- The four ladder taps, because their 2 pF decoupling charges through 10 to 20 kOhm and takes 20 to 30 ns to
  settle (in the product the sequencer's bias wait of 24 reference cycles covers it).
- The held node, and the filter node in the closed-loop runs.
- The three ring nodes at the rails, because from a supply ramp the ring sits near its balance point for more
  than 10 ns before it starts.
- Every logic input at its level, and the gate inverters of the sampler's two pmos switches (the high preset and
  the track switch) with their outputs high, so that no switch touches the held node while its driver powers up.
- In the loop bench, the window comparators' own taps at 0.59 and 0.41 of VDD, which from ``uic`` take about
  30 ns to settle, and the Johnson counter on 00000 (Loop bench, Logic in the loop).

Every logic input of the IP has its own 2-fin kit inverter as its driver, as a logic output cell would drive it,
with 20 ps edges at its source. The bench's drivers run from their own supply (``vbench``), so the supply
current ``i(vdd)`` is the IP's alone. The reference and the feedback clock of the detector runs come from sources
with 20 ps edges through 200 ohm and 2 fF into a two-inverter receiver.

Blocks bench
------------

The blocks bench measures the oscillator path and the detector on transistors at one corner, writes the blocks
record to ``blocks.json`` in its run folder, and prints the loop model's figures from that record next to its
own. The loop bench makes the same measurements through the same code (``measure/runs.py``) before it closes the
loop, and ``make tables`` copies the records of tt, ss and ff to ``tests/cases``.

Oscillator path
~~~~~~~~~~~~~~~

The band table and the tuning curve are measured on the oscillator path alone: the bias block, the V-to-I
converter, the ring, the buffer with 20 fF on each output, the prescaler on the ring's divider tap, the ladder and
the sampler. The sampler's track switch is off, with its input on vmid, where R2 holds vrc while the PWM driver
is off. The held node is set in one of two ways:

- through a preset switch of the sampler (vlo, vref or vhi), or
- as a charge on C2 with every switch of the sampler open, as in the hold phase.

A held charge rises by 20 to 40 mV (tt, schematic) in the first few ps, while the V-to-I converter's input pair
comes up from zero and couples onto C2. The charges therefore start low in their gaps (0.2 and 0.45 of the way
from vlo to vref, 0.05 and 0.35 of the way from vref to vhi), and the bench records the held voltage that it
measures over each window, never the preset value. The drift of a held charge across its run is printed as
``vhold_drift_mv``. The first window of every run starts 1.5 ns after power-up, when the V-to-I's input copy has
settled.

.. list-table:: Runs of the oscillator path
   :header-rows: 1

   * - Run
     - Held node
     - Stepped code
     - Window
   * - bands_lo, bands_mid, bands_hi
     - preset to vlo, vref, vhi
     - band, every code in Gray order at trim 16
     - 1.6 periods of the slowest frequency expected of the band, at least 0.35 ns, after 0.2 ns of settling
       (0.8 ns when bank 3 or 4 switches)
   * - tuning0 to tuning6
     - three presets and four charges between them
     - trim 8, 16, 31 at the chosen band
     - 0.8 ns after 1.2 ns of settling

The band codes are stepped in Gray order, so each step switches one bank. A step of bank 3 or 4 gets a longer
settling time, because the 2-fin driver slews the gates of their switches (up to 720 fins) in a few hundred ps.
The slowest frequency expected of each band comes from a bank linear in capacitance, from 1.5 GHz at band 0 (a little
under band 0 at vlo at ss) to three times that at band 31. The frequency is read on clk_p from the edges of one kind
(rising or falling) that are more numerous in the window, since a window of 1.5 periods always holds two of one
kind.

The band whose tuning curve is measured is the one that the model's calibration chooses at ratio 16 from the band
table alone (``model.calibrate`` on the record without ``tuning``). The tuning curve is written on the mean held
voltage of each point, with each trim code's frequencies interpolated onto it. The ring's frequency in every slot
is also kept against the starving gate voltages vn and vp, for the loop bench's behavioural oscillator.

Detector
~~~~~~~~

The detector runs hold the PFD, the PWM driver, the filter, the ladder and the sampler, with the V-to-I converter
and its bias as the held node's load, at phases of 0.2, 0.35, 0.5, 0.65 and 0.8 of a period. Each run starts with
vrc, vhold and vmid where the phase should leave them, vhold 8 mV under vrc. vmid must be preset too, because
R2's current moves it by up to 15 mV through the tap's 2 kOhm, and from its own dc value it settles over several
cycles. The held output is averaged over the last two of five reference cycles, and its change from the cycle
before is printed as ``hold_residue_mv``.

The sample pulse's width and its delay from the reference edge are read on the sampler's internal sample node.
The settle fraction is the share of a step from vlo to vrc that C2 takes in the first sample after the low preset
lets go, with the PFD's UP held high. The track time constant follows from the pulse width and the settle
fraction as tau = −pulse / ln(1 − fraction). R1, R2, C1, C2 and the vmid tap's resistors and capacitor are read
by ngspice from the netlist that the sign-off hands the bench, with the corner's factors applied
(``measure/circuit_values.py``).

Figures
~~~~~~~

.. list-table:: Figures of the blocks bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ring_low_ghz, ring_high_ghz
     - lowest and highest frequency that any band reaches between vlo and vhi at trim 16
   * - band_overlap_mhz
     - smallest overlap of the windows of two adjacent bands (negative is a gap)
   * - band_step_max_pct
     - largest step between adjacent bands at vref
   * - band
     - the band whose tuning curve was measured
   * - kvco_vlo_ghz_per_v, kvco_vref_ghz_per_v, kvco_vhi_ghz_per_v, kvco_vlock_ghz_per_v
     - local slope of the chosen band at trim 16, from a parabola through the three nearest points
   * - kd_v_per_rad
     - least-squares slope of the held output against phase
   * - sample_delay_ps, sample_pulse_ps, settle_fraction, track_tau_ps
     - the sampler as measured
   * - hold_ripple_mv, vref_ripple_mv, vmid_ripple_mv, hold_residue_mv
     - largest peak-to-peak ripple over the detector runs' last two cycles, and the held output's last change
   * - vhold_drift_mv
     - largest drift of a held charge over its tuning run
   * - noise_ring_ghz, kvco_vn_ghz_per_v, kvco_vp_ghz_per_v, jitter figures, noise_cpu_s
     - the noise view at the lock point of ratio 16 (Noise view), where it runs
   * - model figures
     - every line of ``model.lines(model.evaluate(record))`` (Loop model, Figures)
   * - cpu_s
     - CPU seconds of the bench and every ngspice run

When the model does not lock at ratio 16 the noise view has no lock point. The bench then prints its other
figures, says on stderr that the noise view was not run and leaves ``jitter_ps`` out, so the lock and jitter rows
fail on their own figures.

Loop bench
----------

The loop bench checks the closed loop at one corner in the specification's two runs, because one transistor run
long enough for the logic's lock detector takes more than 30 minutes of CPU a corner. It first makes the blocks
bench's measurements and calibrates the model at ratio 16, and fails when the model does not lock or locks on a
band other than the tuned one. The settling run then closes the loop on a behavioural ring and divider with the
product logic watching for lock, and two runs of ten reference cycles on the whole transistor loop start from its
lock point. Every run is at the model's band and trim.

Start of a closed run
~~~~~~~~~~~~~~~~~~~~~

The divider is held in reset until 6.4 ns. An open-loop pre-run with the reference held low finds the divider's
first edges after reset. The reference is then placed so that the third divider edge falls at the wanted phase
error after its own reference edge, and so that it starts well before the divider leaves reset. The last event
that the PFD sees before the first divider edge is then a reference edge. The bench checks that the first three
divider edges fall one to a reference cycle, and fails otherwise. The loop is closed (``loop_en`` high) 200 ps
ahead of the reference edge that owns the first divider edge.

The same rule binds the start-up sequencer: at loop close the divider must leave reset after a reference edge,
with no divider edge in between. In the wrong pattern the PFD's ``early`` output reads 1, so the logic can also
detect it.

Settling run
~~~~~~~~~~~~

The settling run holds every block on transistors except the ring, the buffer and the divider, which are replaced
by a behavioural oscillator (``benches/behavioural_oscillator.sp``). It carries the starving gates of the three
stages as load on vn and vp, a frequency fitted to every slot of the corner's own tuning runs, a phase integrator
held through reset, and the divided clock and Johnson code drawn from that phase. The fit is a cubic in vn plus a
straight term in vp's departure from its line against vn, because the V-to-I's two output copies track each other
a little differently at each trim, and vp itself moves almost exactly against vn. The fit must meet every slot
within 0.5% and rise with vn across the whole range, or the bench fails. Past the fitted range the frequency
continues as a straight line.

The run starts a quarter period ahead of the model's lock phase and lasts 54 settling and 16 tail cycles after
the loop closes. The loop is locked when every tail cycle holds exactly one divider edge and the phase error stays
within 2% of a period of its mean. The settling time runs from the close to the first cycle after which the error
stays within that band of the mean. The held
voltage over the tail, and vrc where a later run closes the loop, start the transistor runs.

Logic in the loop
~~~~~~~~~~~~~~~~~

The product logic (``rtl/sigwren_logic.sv``) runs in the same ngspice run as each closed run, so that its lock
detector judges the loop as it settles. Icarus runs it inside XSPICE's ``d_cosim`` model
(``simulation="ivlng"``). The wrapper ``benches/loop_logic.sv`` places the logic with a power-on reset released
150 ps ahead of the first reference edge and a small register master, and the bench compiles both files for each
run with the codes and waits of that run.

The logic reads ``ref``, ``early``, ``above``, ``below`` and ``phase0`` to ``phase4`` through one ``adc_bridge``
at half the supply. Its only outputs are the low byte of STATUS, which goes through one ``dac_bridge`` to the
nodes ``logic_status0`` to ``logic_status7``. Nothing else connects to them, so the bench keeps its own codes,
``loop_en`` and presets. Each phase pin carries 0.5 fF (scaled by ``cfactor``) for the synchroniser input that
the logic presents in the product.

The wrapper writes CTRL with ratio 16 and both override enables, then BAND and TRIM with the model's codes, so
the sequencer goes from preset straight to close. Because the bench closes the loop itself, the sequencer's waits
are set short. The lock detector keeps its product settings (64 good cycles to lock, two bad cycles within 64 to
lose it).

==============  ===============================================  ==================
Wait            Wrapper                                          Product
==============  ===============================================  ==================
BIAS_CYCLES     1                                                24
PRESET_CYCLES   2                                                16
CLOSE_CYCLES    first owned reference edge less 1, at least 1    32
==============  ===============================================  ==================

Reference edges are counted from the first one after reset. The writes take edges 0 to 2, close starts after
edge 3 and watch after edge 3 + ``CLOSE_CYCLES``. The first cycle that watch judges reads the Johnson code sampled
two and three edges earlier, so ``CLOSE_CYCLES`` puts both samples after the loop closes. With the loop closing
before edge 1, watch judges its first cycle at edge 5, and 64 good cycles later STATUS shows lock at the 67th
reference edge after closing, inside the settling run's 70 cycles. The bench fails before it runs when the
earliest lock would fall past the end of a run.

From ``uic`` the Johnson counter starts off its cycle and needs up to 10 divided edges to rejoin it. In the
product this passes during preset, but in the bench it would reach into watch and delay lock. The counter
therefore starts on 00000 with an ``.ic`` on each flop's output, latch node and precharged node. ``fdiv`` starts
high, so every flop evaluates at once, and each latch and precharged node must agree with the output that its flop
holds (latch high and precharged node low for a high output).

The transistor runs hold ten reference cycles only and start at the settling run's lock point, so the wrapper's
``WARM`` parameter forces the detector's run counter to one short of lock while watch judges its first cycle,
and releases it before the next edge. One good cycle then takes the sequencer to locked by its own transition,
and a cycle with no advance or with ``early`` high keeps it out, or sets ``lost`` once it is there.

``d_cosim`` delays its outputs by 1 ns unless ``delay`` is given, and the bench sets 1 ps, as it does for the
bridges. When the compiled program cannot be opened, ngspice only warns about mismatched input and output counts
and runs on with the STATUS nodes at zero. The bench passes the program's absolute path, fails on that warning,
and fails when STATUS ends in reset or off the logic levels. Vector ports map most significant bit first to the
bridge lists.

Transistor runs
~~~~~~~~~~~~~~~

The held node rises by tens of mV from its ``.ic`` while the V-to-I converter powers up from ``uic``, because of
the input pair's gate charge. An open-loop kick run on the whole transistor top level measures that rise. It is
as long as the wait before the loop closes, 9.6 ns (the 6.4 ns reset release plus one 3.2 ns reference period),
and reads the held node's mean over its last 0.5 ns. Both transistor runs start the held node lower by that
kick, and C1 at the vrc that the settling run showed where the loop closes. A pre-run finds the divider's edges
from that start.

Both runs then go side by side on the whole transistor top level, with the logic warm-started:

- The hold run starts at the settling run's lock phase. Every cycle must hold one divider edge and every divided
  period 16 ring edges, and the phase error must stay within 2% of a period of the lock phase. The spur is read
  from the phase modulation of clk_p's rising edges at 312.5 MHz over the last eight cycles, with a cubic in the
  edge count fitted beside the tone so that the last of the run's settling is taken out. The power is the supply
  current of the whole top level, buffer and loads included, over the same cycles.
- The step run starts a quarter period ahead of the lock phase. It must show the right count, and a correction of
  the right sign: the error shrinks, the held node moves the ring the way that shrinks it, and the error may
  overshoot the lock phase by no more than 2% of a period, since the loop peaks a little. The model's step response
  (Loop model, Step response) from the held voltage, C1 voltage and first error of this run gives
  ``step_error_pct``, the largest difference over the ten cycles in percent of the step.

``locked`` is 1 only when the settling run and both transistor runs read locked and the logic shows lock without
``lost`` at the end of all three. The bench prints which part failed.

.. list-table:: Loop bench (two-core sign-off run of revision c314188, schematic; the settling run on the behavioural ring and divider)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Largest miss of the behavioural ring's fit to the tuning slots (%)
     - 0.15
     - 0.13
     - 0.30
   * - Settling from a quarter-period error, settling run (ns)
     - 51
     - 74
     - 29
   * - Static phase error at lock, settling run (% of a period)
     - 60.2
     - 49.7
     - 58.9
   * - Logic's lock bit at the end of the settling, hold and step runs
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - Largest phase error of the hold run from the lock phase (% of a period)
     - 1.16
     - 0.60
     - 1.02
   * - Spur, hold run (dBc)
     - -54.99
     - -59.73
     - -56.38
   * - Power, locked, hold run (mW)
     - 3.32
     - 2.21
     - 5.10
   * - Model against the step run (% of the step)
     - 3.267
     - 1.718
     - 2.94
   * - CPU (s)
     - 1317
     - 1309
     - 1272

Duty bench
----------

The duty bench measures the duty cycle of ``clk_p`` and ``clk_n`` on transistors, with a random threshold offset
on every device of the clock path and no duty trim. The circuit is the oscillator path of the blocks bench: the
bias block, the V-to-I converter, the ring, the buffer with 20 fF on each output, the prescaler on the ring's
divider tap, the ladder, and the sampler holding vhold as a charge on C2.

The band, trim and held voltage are those of the model's calibration at N = 16 on the corner's blocks record in
``tests/cases``. The blocks bench's first pass, which the calibration needs, took 624 s of CPU at ss on one worker
(``build/duty/first_pass_ss``, schematic, revision 6d2bb0f), so the duty bench does not repeat it. The bench fails when the record was made at other corner conditions, or when
the nominal ring runs more than 3% away from 5 GHz, because either shows a record that no longer matches the
blocks.

Every transistor of the bias block, the V-to-I converter, the ring and the buffer carries its own ``delvtrand``,
drawn in netlist order from a normal distribution with a sigma of 25 mV for one fin, scaled as one over the square
root of the fin count. The generator is numpy's ``default_rng`` seeded with the seed number, and the seeds are
1 to 30. Each seed's deck holds its own copy of the four subcircuits, and every subcircuit instance inside a copy
refers to a copy of its own, so the three ring stages draw separately. The ladder, the sampler and the prescaler
carry no offsets.

Two nodes of the path settle far more slowly than the ring. The held charge rises by about 28 mV while the V-to-I
converter powers up, and an open band plate settles over about 10 ns through its resistor and the switch's
leakage. Two nominal runs therefore start the held charge 28 mV under the lock voltage and the open plates so
that their means sit near 0 and near 0.6 VDD. The held charge of every later run starts under the lock voltage by
the rise that those runs read. For each open plate, its mean and its drift over the window give a secant to the
start value at which the drift is zero. The nominal run at those values must show no plate drifting by more than
5 mV/ns, or the secant is repeated on the last two runs, at most twice.

The duty is the high time at vdd/2 over 6 whole periods, from the first rising edge after 1.6 ns. Six periods are
whole periods of the prescaler load at either modulus. The measurement fails when the run holds fewer than 7
rising edges after 1.6 ns, when the periods differ by more than 20%, or when a period holds other than one falling
edge. Each run lasts 1.6 ns plus 8.2 periods of the nominal ring, which leaves room for a seed that runs 14%
slower. The held voltage is fixed, so the offsets move each seed's frequency, where in the loop the held node would
move instead.

.. list-table:: Figures of the duty bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - duty_low_pct, duty_high_pct
     - lowest and highest duty over both outputs and every seed
   * - duty_low_seed, duty_high_seed
     - seed of each extreme. The line after the figures names its output.
   * - duty_nominal_p_pct, duty_nominal_n_pct
     - duty of each output without offsets
   * - band, trim, vlock_v
     - the calibration's codes and lock voltage
   * - vhold_nominal_v, f_nominal_ghz
     - held voltage and frequency of the nominal run over the window
   * - plate_drift_mv_per_ns
     - largest drift of an open band plate in the nominal run
   * - f_low_ghz, f_high_ghz, vhold_low_v, vhold_high_v
     - range of frequency and held voltage over the seeds
   * - cpu_s
     - CPU seconds of the bench and every ngspice run

.. list-table:: Duty of clk_p and clk_n over 30 seeds (schematic; ss from the two-core sign-off run of revision c314188, tt and ff from ``signoff sim signoff/sigwren.toml duty --corner tt`` and ``--corner ff`` at revision 0ceb9f3, whose clock path is the same)
   :header-rows: 1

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

Seed 29 gives the lowest duty and seed 11 the highest at every corner.

Settle bench
------------

The settle bench runs the detector path of the blocks bench once, with the feedback held low so that vrc rises
while the low preset holds vhold, and reads the share of the step from vhold to vrc that the first sample after
the preset lets go takes (``settle_fraction``), with the sample's delay, pulse and track time constant. Its row
``sample_settle`` holds the rule that one sample takes at least 70% of the step, because incomplete settling adds
a pole that raises the loop's peaking. It took 11, 11 and 10 s of CPU at tt, ss and ff in the two-core CI run of
revision c314188, so the sampler's fault is aimed at it.

Reach bench
-----------

The reach bench runs the two end bands of the table at trim 16 on the oscillator path under threshold mismatch of
the bias mirror, the V-to-I converter and the ring (``delvtrand`` as in the duty bench, seeds 101 to 116). Band 0
at vlo is judged at ff on its fastest seed and band 31 at vhi at ss on its slowest, because calibration can reach
the target only if the end bands cover it on every part. At tt it gives both ends of the nominal ring alone. The
open plates start from a secant on two nominal runs, as in the duty bench, and each frequency is read over 8
periods after 1.6 ns.

Logic bench
-----------

The logic bench runs the cocotb testbench (``tests/logic/cases.py``) on Icarus Verilog, with the RTL in closed
loop with the plant of the loop model (``model.plant.Plant``) built from the blocks record of each corner
(``tests/cases/blocks_CORNER.json``). Every cycle the plant takes the RTL's outputs, and the RTL and the twin take
the plant's ``phase``, ``early``, ``above`` and ``below``. Every output of the RTL, together with the step
pending and step count flops, must equal the twin's. Each case also checks its own outcome.

=====================  ======================================================================================
Case                   Outcome checked
=====================  ======================================================================================
lock_N_CORNER          N = 15, 16, 17 at tt, ss and ff: lock within 625 cycles (2 µs) of reset, no ``cal_fail``
                       or ``lost``, lock held for 200 more cycles
unreachable_band       every band at half frequency: ``cal_fail``, band 31, no lock in 1875 cycles
slipping_fast          band 0 at mid trim scaled 1.1% fast at the lowest held voltage the loop reaches: 8 to 14
                       slips in 1000 cycles and never locked
too_fast_early         ``early`` forced high after lock: lock clears, ``lost`` sets, no relock in 1875 cycles
ratio_write            a write of ratio 17 while locked: preset state on the next cycle, relock within 625 cycles
                       at 17, ``lost`` stays low
frequency_jump         every band 25% faster while locked: ``lost``, then relock within 625 cycles on a slower
                       band, ``lost`` held until cleared
johnson_off_cycle      code 01010 forced for 3 cycles during the search: ``cal_fail`` within 6 cycles and kept
                       after the loop closes
trim_low_code          trim 8 with the upper-half gain 12% low and 12% high: the trim step brings the half-window
                       count difference within 8% of D_target
neighbour_midway       bands 2% slow and 4% fast, then 4% slow and 2% fast: the band nearer 5 GHz is kept in both
                       orders
drift_step_up_tt       step enable set, every band slowed by 0.005% a cycle after lock: one step up after exactly
                       32 cycles of ``above``, step count 1, lock held, held voltage back inside the window 300
                       cycles later
drift_step_down_ss     the same at ss with every band sped up: one step down after exactly 32 cycles of ``below``
drift_pending          step enable clear, bands slowed until the held voltage is within 20% of the distance from
                       the upper tap to vhi: step pending from the 32nd cycle outside and held, no step, lock
                       held, then the step is taken after step enable is written and lock holds
drift_band_31          bands spaced so that calibration keeps band 31, then slowed: step pending held, no step,
                       lock held
drift_band_0           bands spaced so that calibration keeps band 0, then sped up: step pending held, no step,
                       lock held
drift_excursion        ``above``, then ``below``, forced for 31 cycles: no step and no step pending, then
                       ``above`` forced for 34 cycles: exactly one step
drift_override         the band that calibration keeps at tt, set by override with step enable set, ``above``
                       forced for 40 cycles: no step, step pending shown and cleared after the window
drift_steps_saturate   step count loaded with 254, a step up and, after 64 cycles inside, a step down: count 255
drift_carry_error      tt, band 20 at 0.997 of band 19, every band scaled so that band 20 meets the target at vref,
                       slowed by 0.005% a cycle until the first step and then held for 2600 cycles: steps upward
                       only and at most two, step pending held with ``below`` high, lock held
drift_reversal         tt, every band sped up by 0.005% a cycle until one step down, then slowed until the step
                       back up: one step down, one up, lock held
trim_count_phase       every corner and ratio, every band scaled 0.990 to 1.010 in 41 steps: lock-side half window
                       within 8% of 27N fref/384 after the trim, no ``cal_fail``
trim_worst_loop        the runs at both ends of each sweep of ``trim_count_phase``, run to lock: model bandwidth
                       and peaking at the lock point within the specification's rows, read from
                       ``signoff/sigwren.limits.toml``
fine_window_ends       tt, bands evenly spaced 4% apart, band 0 at +6.87% and +7.00% or band 31 at −6.87% and
                       −7.00% at vref, 8 count phases: never a lock past vlo or vhi, never a held voltage past
                       them with ``cal_fail`` clear
short_ring_slow_05,    tt, every band scaled so that band 31 at vhi is 0.5% (1.5%) under the target at the trim
short_ring_slow_15     that calibration finds, 8 count phases: never locked
short_ring_fast_05,    the same with band 0 at vlo 0.5% (1.5%) over the target
short_ring_fast_15
override_timing        band and trim override written while locked with step enable set: a forced run of
                       ``above`` still steps the band and the trim is kept. After a restart both override values
                       are in use and no step is taken.
=====================  ======================================================================================

A count phase is set by releasing the divider from reset 0 to 3.5 ring cycles along, in steps of 0.5, which moves
every count window by up to seven eighths of a count at N = 4. The trim sweep scales the ring instead, which moves
the phase and the band error together. The ramps of the drift cases use the plant's ``frequency_scale``. Forced
window pins replace the plant's decisions for the logic only, so the plant's held voltage still follows the band.

A case that fails stays in the testbench and is listed with its reason in ``tests/logic/misses.toml``. The reset
test (``tests/logic/reset_test.sv``) holds ``rst_n`` low for three cycles with ``phase``, ``early``, ``above`` and
``below`` unknown, then counts every output bit that is not 0 or 1, at each read address, at reset and on the two
cycles after its release. The bench runs both and prints ``failures`` (failed or missing cases outside the listed
misses), ``listed_misses`` and ``reset_unknowns``.
