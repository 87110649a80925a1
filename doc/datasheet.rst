Sigwren datasheet
=================

Sigwren multiplies a 312.5 MHz reference by 15, 16 or 17 to a 4.6875, 5.0 or 5.3125 GHz transmit clock on
ASAP7 at 0.7 V ±5% from -40 to 125 °C. The loop is a voltage-mode Type-I PLL whose UP-only PWM detector is
followed by a single-pole RC filter and a sample-and-hold clocked by the reference. The ring oscillator is
the loop's only integrator, so the loop locks with a static phase offset that absorbs the residual frequency
error of the band that calibration selects.

Every figure below names the run that made it and says whether it comes from the schematic (hand-written
SPICE, 0.15 fF of wire load on every local net and ideal resistors and capacitors scaled by the corner) or from
the loop model on that corner's schematic measurements. No block is drawn, so there is no extracted figure.

Every transistor carries its source and drain junction areas and perimeters from one rule per fin
(``spice/junction.sp``): nfin·27 nm × 40 nm of area and nfin·27 nm + 80 nm of perimeter, the gate edge left
out. The ASAP7 model cards set no junction coefficients, so BSIM-CMG's defaults apply to every figure (CJS
5e-4 F/m² and CJSWS 5e-10 F/m, with CJSWGS at zero). Flicker noise likewise comes from BSIM-CMG's default
noise parameters.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 312.5 MHz reference
   * - clk_p, clk_n
     - out
     - complementary transmit clock, 20 fF load each
   * - fdiv
     - out
     - divided clock, one rising edge per N output cycles
   * - phase0 to phase4
     - out
     - self-correcting Johnson count of fdiv, for the logic's frequency count
   * - early
     - out
     - 1 after a reference edge at which the divided clock's edge came first
   * - band0 to band4
     - in
     - band code, 31 is the fastest band
   * - trim0 to trim4
     - in
     - V-to-I gain scale s/16, 16 is mid-scale
   * - ratio0, ratio1
     - in
     - 00 gives N = 15, 01 gives 16, 10 gives 17 (11 gives 16)
   * - cal
     - in
     - 1 forces N = 4 for the frequency count
   * - rst
     - in
     - holds the divider in reset
   * - bias_en
     - in
     - enables the bias mirror and the V-to-I converter
   * - loop_en
     - in
     - enables the PWM driver and the sampler together
   * - sel_lo, sel_mid, sel_hi
     - in
     - connect the held node to vmid - 0.175 VDD, VDD/2 or vmid + 0.175 VDD
   * - above, below
     - out
     - window comparators, decided on each reference edge: held node over vmid + 0.09 VDD, or under
       vmid - 0.09 VDD
   * - vdd, vss
     - supply
     - 0.7 V ±5%

Registers
---------

The calibration logic (``rtl/sigwren_logic.sv``) runs on the reference clock and has four 16-bit
registers.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 68

   * - Address
     - Register
     - Bits
     - Field
   * - 0
     - CTRL
     - 1:0
     - ratio: 0 for 15, 1 for 16 (reset value), 2 for 17, 3 divides by 16
   * - 0
     - CTRL
     - 2, 3
     - band override enable, trim override enable
   * - 0
     - CTRL
     - 4
     - restart, write only
   * - 0
     - CTRL
     - 5
     - step enable, reset 0
   * - 1
     - BAND
     - 4:0, 12:8
     - band override value (reset 16), band in use (read only)
   * - 2
     - TRIM
     - 4:0, 12:8
     - trim override value (reset 16), trim in use (read only)
   * - 3
     - STATUS
     - 0, 1, 2
     - lock, lost (write 1 to clear), cal_fail
   * - 3
     - STATUS
     - 3
     - step pending: 32 cycles outside the window with step enable clear, at band 0 or 31, with the
       band overridden, or in the direction opposite to the last step before 64 cycles inside
   * - 3
     - STATUS
     - 7:4, 15:8
     - sequencer state, band steps since the last calibration (saturating at 255)

A write to CTRL that changes the ratio or sets restart starts the sequence again from the preset
state. The band and trim override enables and values are read on the last cycle of the preset state, so a
write to them takes effect at the next calibration and nowhere else. A write that only changes step enable
takes effect at once.

While locked, 32 consecutive reference cycles with ``above`` (or ``below``) set step the band by one toward
the centre if step enable is set. A step in the direction opposite to the last one is taken only after the
held node has read inside both taps for 64 consecutive cycles since that step, and until then step pending
is shown. This keeps a bank with a carry error from hunting between two bands. A step moves the transmit
clock's phase by several UI (see Drift after calibration), so it should be enabled only while the link is
idle. A band overridden at the last calibration is never stepped.

``cal_fail`` is set when the kept band's 144-cycle count at vref lies beyond the fine window, when the trim
result leaves 1 to 31, or when the Johnson code leaves its cycle during calibration. The loop still closes
on the codes found. When the band's count failed the fine window, ``lock`` also stays low until the next
calibration, so a ring short of its range never reads locked. A clamped trim alone does not hold lock off.

Results
-------

Seven command benches of ``signoff/sigwren.toml`` make the figures. The blocks bench
(``benches/blocks.py``) measures the band table, the tuning curve of the chosen band, the detector and the
sampler on transistors at each corner and runs the loop model on them. The loop bench (``benches/loop.py``)
makes the same measurements and then the specification's two runs at the model's band and trim. The settling
run closes the loop a quarter period off the model's lock phase with the ring, buffer and divider replaced by a
behavioural oscillator fitted to the corner's own tuning runs, and runs 70 reference cycles while the product
logic watches for lock. Two runs of ten reference cycles on the whole transistor loop then start at its lock
point: the hold run at its lock phase gives the count, spur and power, and the step run a quarter period ahead
gives the count, the sign of the correction and the comparison with the model. The duty bench
(``benches/duty.py``) runs the clock path under mismatch, the settle bench (``benches/settle.py``) one sample
of the sampler, the logic bench (``benches/logic.py``) the RTL around the model, the flow bench
(``benches/flow.py``) the logic's OpenROAD flow, and the drift bench (``benches/drift_bench.py``) the drift
cases on the model. The logic, flow and drift benches simulate no analog corner, and their rows stand under
tt. ``sample_settle`` and ``drift_lock`` are rows of the project's own configuration.

.. include:: results.rst

.. list-table:: Other figures of the same run
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - Largest step between adjacent bands (%)
     - 5.4
     - 5.9
     - 4.7
     - blocks, schematic
   * - Band and trim for N = 15, 16, 17
     - 19/14, 20/16, 22/14
     - 28/18, 29/18, 30/20
     - 3/11, 5/11, 7/11
     - blocks, model
   * - Oscillator gain at the lock voltage, N = 16 (GHz/V)
     - 3.10
     - 2.66
     - 2.79
     - blocks, model on the measured curve
   * - Local slope at vlo, vref, vhi, trim 16 (GHz/V)
     - 3.92, 3.23, 2.56
     - 2.74, 2.37, 1.73
     - 5.14, 4.03, 2.84
     - blocks, schematic
   * - Detector gain (mV/rad)
     - 52.9
     - 49.5
     - 56.1
     - blocks, schematic
   * - Sample pulse (ps)
     - 299
     - 456
     - 195
     - blocks, schematic
   * - Integrated random jitter, 1 to 100 MHz (ps)
     -
     - 2.82
     -
     - blocks, model estimate (the noise view runs where the row binds)
   * - Largest miss of the behavioural ring's fit to the tuning slots (%)
     - 0.15
     - 0.13
     - 0.30
     - loop, settling run's fit to the schematic tuning runs
   * - Settling from a quarter-period error (ns)
     - 51
     - 74
     - 29
     - loop, settling run (behavioural ring and divider)
   * - Static phase error at lock (% of a period)
     - 60.2
     - 49.7
     - 58.9
     - loop, settling run
   * - Logic's lock bit at the end of the settling, hold and step runs
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - loop, RTL through d_cosim
   * - Largest phase error of the hold run from the lock phase (% of a period)
     - 1.16
     - 0.60
     - 1.02
     - loop, hold run, schematic
   * - Power, locked (mW)
     - 3.32
     - 2.21
     - 5.10
     - loop, hold run, schematic
   * - CPU time of the blocks, loop and reach benches (s)
     - 384, 1317
     - 492, 1309, 164
     - 385, 1272, 198
     - ``cpu_s`` of each bench (reach runs at ss and ff only)

The logic's routed area is 346.2 µm² in 3055 cells, taps and fillers excluded (flow bench, reported only).
The spur is read from the phase modulation of clk_p's rising edges at 312.5 MHz over the last eight cycles of
the hold run, with a cubic in the edge count fitted beside the tone so that the last of the run's settling is
taken out.

Power
~~~~~

The analog power is the supply current of the whole transistor top level, buffer and loads included, over the
last eight cycles of the loop bench's hold run. The calibration logic draws nothing in that run, since it runs
in Icarus through ``d_cosim``, so its power comes from the flow bench: OpenSTA's power report on the routed
block with the typical libraries and its extracted parasitics, the reference clock at 3.2 ns, and every net but
the clock tree toggling once in ten cycles (a stated activity, not a simulated one). Both are from the two-core
CI run of revision c314188.

.. list-table:: Power at the typical corner
   :header-rows: 1
   :widths: 40 15 45

   * - Part
     - mW
     - Source
   * - Analog, locked at N = 16
     - 3.32
     - loop bench, hold run, schematic
   * - Calibration logic
     - 0.211
     - flow bench, routed logic
   * - Sum
     - 3.53
     - against at most 12.5 mW

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter is an
estimate from simulated sensitivities and device noise, made by the noise view of the blocks bench
(``benches/noise.py`` on transistors, ``model/noise.py`` for the loop) at the lock point of N = 16. Every
transient of the view starts its held node so that it sits at the lock voltage during the kicks, within 2 mV.
The ring's impulse sensitivity comes from 20 charge kicks of 1 fC on each stage node in one transient, spaced
by the period measured at the lock point so that they walk once through the cycle, and its device noise from
``.noise`` at 16 instants of one cycle, with n-side and p-side flicker kept as separate processes. The V-to-I
converter, the bias mirror and the vref tap share one ``.noise`` output weighted by the ring's measured
frequency sensitivity to vn and vp, scaled onto the tuning slope at the lock voltage and trim, so their
correlation is kept. The detector path adds R1, R2, the PWM driver and the vmid tap on vrc, folded by the
sampler, and the held node's own sampled kT/C with the measured settle fraction. The reference is a
-150 dBc/Hz white source, and the PFD and divider edges are an estimate from the kT/C of their switching nodes.
Each source is shaped by the sampled linear loop after gain trim and integrated from 1 to 100 MHz. Flicker
comes from BSIM-CMG's default noise parameters, because the kit's model cards set none
(``doc/notes/noise-view.rst``).

.. list-table:: Integrated jitter by source, 1 to 100 MHz (ps, model estimate on schematic measurements; ss from the blocks bench of the two-core sign-off run of revision c314188, tt and ff from ``benches/blocks.py --noise-at`` by hand at revision 0ceb9f3)
   :header-rows: 1
   :widths: 40 15 15 15

   * - Source
     - tt
     - ss
     - ff
   * - Ring devices
     - 0.39
     - 0.61
     - 0.25
   * - V-to-I converter
     - 1.44
     - 1.86
     - 1.33
   * - Bias mirror
     - 1.44
     - 1.69
     - 1.44
   * - vref tap
     - 0.31
     - 0.46
     - 0.27
   * - R1, R2, PWM driver and vmid tap
     - 0.40
     - 0.51
     - 0.32
   * - kT/C2, sampled
     - 0.81
     - 0.90
     - 0.73
   * - Reference, PFD and divider edges
     - 0.10
     - 0.10
     - 0.10
   * - Output buffer
     - 0.02
     - 0.03
     - 0.01
   * - Total (``jitter_ps``)
     - 2.28
     - 2.82
     - 2.15
   * - Phase noise at 1, 10 and 100 MHz (dBc/Hz)
     - -99.4, -99.0, -120.3
     - -96.7, -96.5, -119.5
     - -100.2, -100.2, -120.0

The total at ss meets the limit of 5 ps by 2.18 ps and the stretch limit of 4 ps by 1.18 ps. It rose from
2.31 ps in the run of revision a17519d, although the bias mirror's reference branch now runs at four times the
output current through a 4:1 mirror and its flicker at 1 MHz fell from 1210 to 20 Hz²/Hz of ring frequency.
Two changes raised it. The four corrections of the view together add about 0.1 ps (2.31 to 2.43 ps on the
circuits without junction areas). With junction capacitance the ring at band 29 is more starved on its p
side, so its sensitivity to vp rose from -2.46 to -3.32 GHz/V and every thermal share that reaches vp rose
with it. The end-to-end check of the view (``doc/noise-check.rst``) drives vn with FM tones on transistors and
finds the view 17 to 19% low there, so the V-to-I, bias and vref shares are likely that much higher and the
total at ss about 3.3 ps, still under the stretch limit. That error is open in ``signoff/pending``.
``doc/plots/phase_noise_ss.png`` shows each source free-running and in the closed loop at ss
(``make noise-plot``).

Duty cycle under mismatch
-------------------------

The duty bench (``benches/duty.py``) runs the bias block, the V-to-I converter at the lock voltage of the
chosen band, the ring and the buffer with 20 fF on each output, with no duty trim. Every device of those four
blocks gets a threshold offset through ``delvtrand``, drawn with a sigma of 25 mV for one fin and scaled as one
over the root of its fin count, for 30 fixed seeds (1 to 30). The band, trim and lock voltage are those that
the model's calibration chooses on the corner's committed blocks record (``tests/cases``), and the bench fails
when its nominal ring runs more than 3% from 5 GHz, which would show a stale record.

.. list-table:: Duty of clk_p and clk_n over 30 seeds (schematic; ss from the two-core sign-off run of revision c314188, tt and ff from ``signoff sim signoff/sigwren.toml duty --corner tt`` and ``--corner ff`` at revision 0ceb9f3, whose clock path is the same, since the sign-off runs the bench only where its rows bind)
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

Logic in the loop
-----------------

The loop bench runs the product logic (``rtl/sigwren_logic.sv``) in the same ngspice run as each of its three
closed-loop runs, through XSPICE's ``d_cosim`` on Icarus. It reads ``ref``, ``early``, ``above``, ``below`` and
``phase[4:0]`` through ``adc_bridge`` inputs and drives only nodes of its own, so the bench keeps its codes,
``loop_en`` and presets. A wrapper (``benches/loop_logic.sv``) writes CTRL with both overrides and the model's
band and trim, and shortens the sequencer's bias, preset and close waits so that WATCH begins a few cycles
after the loop closes. In the settling run the lock detector keeps its product settings (64 good cycles to
lock, two bad cycles within 64 to lose it). The two ten-cycle transistor runs start at the lock point, so the
wrapper starts the detector's run one good cycle short of lock, and STATUS must then show lock without
``lost`` to the end. ``locked`` is 1 only when the settling run and both transistor runs read locked and
the logic shows lock at the end of all three.

Logic implementation
--------------------

The calibration logic goes through the stock ASAP7 flow of the OpenROAD flow scripts with one short
script (``flow/``, ``make -f flow/Makefile``). The constraint holds the 312.5 MHz reference clock and
the logic's input and output delays to the analog pins, counted from the reference edge at the clock
pin: ``early`` at 180 ps from the PFD's flop, ``above`` and ``below`` at 150 ps from the window
comparators, and the presets and ``loop_en`` due before the sampler's window closes (460 ps after the
edge at ss and 200 ps at ff). The Johnson count is asynchronous and only its skew is bound
(``doc/notes/flow-design.rst``). The flow bench (``benches/flow.py``) runs the flow from an empty
folder and times the routed block at the platform's slow and fast corners one at a time, with the
parasitics extracted from the routing and a 5% derate.

.. list-table:: Routed logic (flow bench of the two-core sign-off run of revision c314188, routed layout with extracted parasitics)
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Value
     - Limit
   * - Worst slack, slow corner (setup 0.161 ns, hold 0.054 ns)
     - 0.054 ns
     - at least 0
   * - Worst slack, fast corner (setup 0.050 ns, hold 0.015 ns)
     - 0.015 ns
     - at least 0
   * - Routing violations
     - 0
     - at most 0
   * - Cell area, taps and fillers excluded
     - 346.2 µm²
     - reported only
   * - Cells, taps and fillers excluded
     - 3055
     - reported only
   * - Power at the typical corner, stated activity
     - 0.211 mW
     - reported only

The worst check at both corners is a hold check. ``doc/plots/logic_routed.png`` shows the routed block of an
earlier revision with 2195 cells; it was not redrawn.

Drift after calibration
-----------------------

One calibration holds only near its own temperature and supply. On the typical process the ring of
one band moves 21 to 26% with supply alone and 9 to 13% with temperature alone (schematic records of
the four extremes, ``make drift-tables``), while the window comparators' taps at vmid ± 0.09·VDD leave
about ±3 to ±4% of the fine window. While locked, the window block (``spice/window.sp``, two clocked
comparators against their own taps) reports the held node outside the taps, and the logic steps the
band by one toward the centre after 32 consecutive cycles outside, if step enable is set.

The drift bench (``benches/drift_bench.py``) runs the model from reset at one extreme and moves the
die to the opposite extreme of both temperature and supply over 100 µs while locked, with every
parameter on a straight line between the two extremes' records, along both diagonals and in both
directions (``doc/notes/drift-tracking.rst``, ``doc/plots/drift.png``). The cases with band steps run once
with the comparators tripping at their taps and again with the trip points of the window-offset study's
worst seeds (``tests/cases/window_offset.json``): at tt and at ss, the seeds with the lowest and the highest
upper trip and with the lowest and the highest lower trip, each seed with both of its comparators.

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

The band steps were chosen over a steadier bias, because keeping the ring between the taps without
steps would need about seven times less supply sensitivity, and nothing measured shows such a bias to
be reachable in this architecture. Because each step moves the transmit clock by several UI within
one settling time, a step is taken only while step enable is set, which the link sets while idle.

One band step was run on the closed transistor loop at ss, where the band step is largest and the detector
gain lowest (``make band-step``, ``benches/band_step.py``, schematic, revision c314188). The loop was locked on
band 28 at trim 18 with the reference 0.89% fast (309.7 MHz), which stands in for a drift and puts the held
node over the upper tap, and the band pins were stepped to 29 on a reference edge after the loop closed.

.. list-table:: One band step on transistors at ss (band-step bench, schematic, 928 s of CPU)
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

The window block (``benches/window.sp``, schematic, revision e5432c4) trips within 2.2 mV of its taps at
tt, ss and ff, with at most 1.52 mV of hysteresis, decides within 200 ps of the reference edge, leaves at
most 0.089 mV of kick on the held node, and draws 11.6 to 15.0 µA. Under threshold mismatch of 25 mV/√nfin
its trip points spread by 8.3 mV (upper) and 7.9 mV (lower) one sigma over seeds 1 to 16 at tt, and by 8.8
and 9.3 mV at ss (``make window-offset``, schematic, revision e5432c4), against 63 mV from a tap to vmid.

Planted faults
--------------

Five slips that a designer could make are kept as patches in ``tests/faults/``, each applied by the
sign-off to a copy of the project. Each turns a passing row into a failing one.

.. list-table:: Planted faults (the faults check of the two-core CI run of revision c314188, schematic, model on schematic measurements, and routed layout with extracted parasitics)
   :header-rows: 1
   :widths: 22 30 18 30

   * - Fault
     - Slip
     - Caught by
     - Figure with the slip
   * - ``sampler_switch_length_slip``
     - the sampler's track switch drawn 200 nm long for 20 nm, in both devices
     - ``sample_settle``, settle bench
     - 0.33 to 0.37 against at least 0.7 (0.80 to 0.83 without it). In an earlier run the model's peaking
       rose to 2.87 dB at ss, past its 2 dB limit (``doc/notes/faults-model-row.rst``).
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

Crossings
---------

Every block deck and the blocks bench were run once, outside CI, at the four crossings of the
specification's ranges (``make crossings`` with four runs at once, decks at revision 78196c5 and the blocks
bench again at revision 4f18abd after the logic's lock hold-off changed; schematic, and model on schematic
measurements). ``doc/crossings.rst`` gives every deck's figures.

.. list-table:: Rows at the crossings (blocks bench at revision 4f18abd; the worst value where a row has several)
   :header-rows: 1
   :widths: 22 15 15 15 15 18

   * - Row
     - ss, -40 °C, 0.665 V, R×1.2, C×1.1
     - ff, 125 °C, 0.665 V, R×0.8, C×0.9
     - ff, -40 °C, 0.735 V, R×1.2, C×1.1
     - ss, 125 °C, 0.665 V, R×0.8, C×0.9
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
   * - band, trim at N = 16
     - 27, 15
     - 15, 24
     - 14, 4
     - 26, 21
     -

Every deck runs at every crossing. The prescaler and buffer decks start from uic with every dynamic node set,
and the prescaler divides by 2 and 3 at ss cold with a highest working frequency of 17 GHz. Three findings
stand in ``signoff/pending``. At ff devices with slow passives the model's peaking at N = 17 is 2.08 dB, over
its 2 dB limit, because the gain trim's upper-side step, fitted at the sign-off corners, ends at trim 9 where
the V-to-I's local slope is 36.7% off its value at vref (``crossing_peaking``, ``vtoi_slope_crossing``). At ss
cold the V-to-I's tail leaves saturation at vlo and its local slope departs 91.1% from the value at vref
(``vtoi_tail_cold``). At ff devices, 125 °C and the low supply the lower window comparator leaves 0.119 mV
of kick on the held node against the crossing rule's 0.1 mV (``window_kick_crossing``).

Doubled wire load
-----------------

Nothing analog is drawn on ASAP7, so the layout's part in Sigwren is its wire load. Every local net carries
0.15 fF in the sign-off run. The table below gives each row's figure and margin at every corner with that load
(the sign-off run of revision c314188) and with every wire load doubled to 0.30 fF (``make wireload``, the
blocks, loop, duty and logic benches; schematic, and model on schematic measurements). No row is missed with
doubled wires. The largest moves are in the loop at ss, where calibration picks a different trim with the
heavier load: the largest bandwidth rises by 2.1 MHz to 15.4 MHz and the peaking by 0.41 dB to 0.80 dB. The
highest band at ss is 31 MHz slower, because the ring's stage nodes carry more wire, and the spur rises by at
most 0.56 dB. The window, settle, reach and drift benches were not run with doubled wires.

.. include:: wireload.rst

Plots
-----

The plots in ``doc/plots`` are small PNGs, each made by the script named.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Plot
     - Content
     - Made by
   * - ``tuning_tt.png``, ``tuning_ss.png``, ``tuning_ff.png``
     - band table and the chosen band's tuning curve at each corner (schematic)
     - ``make plots``
   * - ``lock_tt.png``, ``lock_ss.png``, ``lock_ff.png``
     - phase error of the settling run (behavioural ring and divider) and of the two ten-cycle transistor runs
       at each corner (schematic)
     - ``make plots``
   * - ``lock_model.png``
     - the model's lock from reset at tt, N = 16: calibration states, band, trim and lock bit
     - ``make drift-plots``
   * - ``phase_noise_ss.png``
     - phase noise by source, free-running and in the closed loop, at ss (model estimate)
     - ``make noise-plot``
   * - ``drift.png``
     - held node, band and lock while the die drifts from -40 °C, 0.665 V to 125 °C, 0.735 V, with and
       without band steps (model)
     - ``make drift-plots``
   * - ``logic_routed.png``
     - the routed calibration logic
     - ``make -f flow/Makefile image``

Block benches
-------------

Each block has its own bench in ``benches/``, run by ``make deck BENCH=NAME CORNER=tt``. Their figures are
from the schematic with every junction term in place, run at tt, ss and ff on the circuits of revision 5738844,
and for the V-to-I and the ring again at revision 0ceb9f3, after the V-to-I's rdeg changed.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Figures (tt / ss / ff)
   * - pfd
     - UP duty gain 15.9 %/rad at every corner, linear from 5% to 95% of the period, reset pulse 27 / 37 / 20 ps,
       ``early`` reads 0 when the reference comes first and 1 when the divided clock does
   * - sampler
     - pulse 299 / 456 / 195 ps, C2 settles 0.87 / 0.85 / 0.89 of a step within it
   * - bias
     - 19.5 / 15.3 / 26.3 µA, settled within 1% in 1.07 / 1.17 / 0.97 ns, output noise 2.32 / 2.14 / 2.59
       pA/√Hz at 1 MHz (flicker from the model's default parameters)
   * - vtoi
     - biased from the bias block: I_center 50.3 / 42.4 / 66.9 µA, gain at vref and mid trim 151 / 112 / 216 µS,
       0.90 / 0.71 / 1.26 mW with the bias. With the ring, the local slope at trim 16 departs from its value at
       vref by up to 27 / 27 / 35% from vlo to vhi (``benches/vtoi_ring.sp``, revision 0ceb9f3), beyond the
       block's 25% window (``signoff/pending``)
   * - ring
     - biased through the bias block and the V-to-I at mid trim: 32 bands from 2.45 / 1.59 / 3.92 GHz at vlo
       to 8.85 / 5.86 / 13.38 GHz at vhi, largest step 5.6 / 5.6 / 5.2%, adjacent windows overlapping by at least
       364 / 146 / 817 MHz, 2.03 / 1.23 / 3.45 mW at the band nearest 5 GHz (revision 0ceb9f3)
   * - buffer
     - driven by the ring: duty of clk_p 49.99 / 50.00 / 50.19% and of clk_n 50.13 / 49.72 / 50.02%, edges
       12.6 / 18.7 / 8.9 ps into 20 fF, 0.14 mW
   * - prescaler
     - divides by 2 and 3 up to 21 / 15 / 26 GHz (the sweep's limit at ff), mc window 1.62 / 1.57 / 1.68 clk
       cycles at 8 / 6.5 / 9 GHz
   * - swallow
     - N = 15, 16, 17 and 4 exact at 5 GHz and at 8 / 6.5 / 9 GHz
   * - johnson
     - every one of the 32 start states reaches the 10-state cycle within 10 edges, one bit changes a step, no
       count error up to 9.6 / 6.5 / 13.5 GHz
   * - window
     - upper trip 0.4131 / 0.3926 / 0.4336 V and lower trip 0.2868 / 0.2731 / 0.3013 V (0.59 and 0.41 of VDD),
       decisions within 167 / 257 / 126 ps, peak kick on the held node 0.22 / 0.17 / 0.30 mV, 7.1 / 6.4 /
       8.2 µA

Run cost
--------

Every transient runs at a 0.993 ps step, since a 3.93 ps step at ff let one failed Newton iteration turn every
node into NaN, and a 3.97 ps step stopped the settling run at ff. ngspice spends nearly all of its time in the
BSIM-CMG devices, about 4.9 s of CPU for each nanosecond of the whole top level at ff and 1.7 s with the ring,
buffer and divider behavioural (``doc/notes/loop-bench-cpu.rst``). The loop bench runs these parts at each
corner, two ngspice runs at a time (``SIGWREN_WORKERS``):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Length
   * - block measurements
     - the blocks bench's band, detector and tuning runs, and the filter values read from the netlist
   * - settling run
     - an open-loop pre-run to find the divider's first edges, then 70 reference cycles from a quarter period
       off the model's lock phase, behavioural ring and divider, logic through d_cosim
   * - transistor runs
     - a 9.6 ns open-loop run that measures the held node's power-up kick, a pre-run for the divider's edges,
       then the hold and step runs of ten reference cycles side by side, logic through d_cosim

The two-core timing comes from the CI run of revision c314188, made on a clean clone with an empty HOME under
``taskset -c 0,1`` so that the sign-off had two cores (``.ci/run`` with CI set, a read-only copy of shared/
beside the clone). Its benches printed these ``cpu_s``:

.. list-table:: CPU of each bench in the two-core CI run of revision c314188 (s)
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Bench
     - tt
     - ss
     - ff
     - Runs at
   * - loop
     - 1317
     - 1309
     - 1272
     - every corner
   * - blocks
     - 384
     - 492
     - 385
     - every corner, the noise view at ss alone
   * - reach
     -
     - 164
     - 198
     - ss and ff, where its rows bind
   * - duty
     -
     - 196
     -
     - ss, where its rows bind
   * - settle
     - 11
     - 11
     - 10
     - every corner
   * - flow
     - 361
     -
     -
     - no analog corner
   * - drift
     - 61
     -
     -
     - no analog corner

The logic bench prints no ``cpu_s``. Each planted fault reruns its own row once: the blocks bench at three
corners for ``sampler_hold_capacitor_slip``, the settle bench at three corners, the duty bench at ss, the logic
bench and the flow. The sign-off's spec group took 3148 s and its faults check 1034 s, and the whole CI run
4199 s of wall time on the two cores, inside the 90 minutes that a two-core machine allows, and ended SIGNOFF
PASS.
