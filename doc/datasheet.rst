Sigwren datasheet
=================

Sigwren is the 5 GHz transmit clock of a 10 Gb/s half-rate serial-link transmitter on the ASAP7 PDK. It
multiplies a 312.5 MHz reference by 15, 16 or 17 to 4.6875, 5.0 or 5.3125 GHz at 0.7 V ±5% from -40 to
125 °C. Every analog block is a hand-written SPICE subcircuit in ``spice/``, and ``spice/sigwren.sp`` connects
them. The calibration logic (``rtl/sigwren_logic.sv``) is SystemVerilog on the reference clock and goes through
the stock ASAP7 OpenROAD flow. The Python loop model (``model/``) runs the loop edge by edge around a
cycle-exact twin of the logic.

The loop is a voltage-mode Type-I PLL. The PFD's UP output drives a rail-to-rail PWM driver into a single-pole
RC filter, and a sample-and-hold clocked by the reference passes one sample a cycle to the held node (vhold)
that tunes the oscillator. This synchronous envelope detector is the technique of the design. The oscillator
sees a held voltage rather than the PWM ripple, so the reference spur falls without narrowing the loop. The
ring oscillator is the loop's only integrator, and the loop locks with a static phase offset that absorbs the
residual frequency error of the band that calibration selects.

After reset the logic settles the bias, searches the ring's 32 bands at a divide ratio of 4, trims the
V-to-I converter's gain from two frequency counts and closes the loop. While the loop is locked, two clocked
comparators report when the held node leaves vmid ± 0.09·VDD, and the logic can then step the band toward the
centre.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Block
     - Function
     - Design document
   * - pfd
     - Two-flop PFD with reset. UP drives the PWM driver, and ``early`` flags a divided edge that came first.
     - Phase-frequency detector
   * - pwm, filter
     - Rail-to-rail PWM driver, enabled by ``loop_en``, into R1 and C1 with R2 returned to vmid.
     -
   * - ladder
     - Resistor taps for vmid, the V-to-I reference vref and the presets vlo and vhi at vmid ∓ 0.175·VDD.
     -
   * - sampler
     - Track switch from vrc onto the hold capacitor C2 during a short window after each reference edge, and
       the three preset switches.
     - Sample-and-hold
   * - window
     - Two clocked comparators against their own taps, decided on each reference edge.
     - Window comparators
   * - bias
     - Current mirror that sets the ring's bands, enabled by ``bias_en``.
     - Bias mirror
   * - vtoi
     - Converts the held node against vref into the starving biases vn and vp, scaled by the trim code.
     - V-to-I converter
   * - ring
     - Single-ended three-stage inverter ring, starved on both rails and banded by switched capacitors.
     - Ring oscillator
   * - buffer
     - Inverter chain ending in a complementary splitter that drives clk_p and clk_n.
     - Output buffer
   * - prescaler
     - TSPC 2/3 prescaler clocked by the ring.
     - TSPC 2/3 prescaler
   * - swallow
     - Transistor-level swallow counter, N = 2M + S, which divides by 4 while ``cal`` is high.
     - Swallow counter
   * - johnson
     - Self-correcting five-bit Johnson counter of fdiv, read by the logic for its frequency count.
     - Johnson counter
   * - logic
     - Start-up sequencer, band search, gain trim, lock detection, band steps and registers.
     - Calibration logic
   * - model
     - Edge-by-edge loop model, sampled linear model and noise view, built from the benches' measurements.
     - Loop model, Noise view

Operating conditions and corners
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Reference
     - 312.5 MHz
   * - Output
     - 4.6875, 5.0 or 5.3125 GHz at N = 15, 16 or 17, with 20 fF on each of clk_p and clk_n
   * - Supply
     - 0.7 V ±5%
   * - Temperature
     - -40 to 125 °C
   * - Resistors and capacitors
     - ideal, ±20% and ±10% over corners
   * - Wire load
     - 0.15 fF on every local net

The sign-off runs at tt, ss and ff. The crossings are run outside CI with ``make crossings``. Slow is hot and
fast is cold, because the kit's inverters are slower at 125 °C than at -40 °C at 0.665 V.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 12 12 12 16

   * - Corner
     - Devices
     - Temperature
     - Supply
     - R factor
     - C factor
     - Run
   * - tt
     - tt
     - 25 °C
     - 0.70 V
     - 1.0
     - 1.0
     - sign-off
   * - ss
     - ss
     - 125 °C
     - 0.665 V
     - 1.2
     - 1.1
     - sign-off
   * - ff
     - ff
     - -40 °C
     - 0.735 V
     - 0.8
     - 0.9
     - sign-off
   * - ss_cold
     - ss
     - -40 °C
     - 0.665 V
     - 1.2
     - 1.1
     - crossings
   * - ff_hot_low
     - ff
     - 125 °C
     - 0.665 V
     - 0.8
     - 0.9
     - crossings
   * - ff_slow_passives
     - ff
     - -40 °C
     - 0.735 V
     - 1.2
     - 1.1
     - crossings
   * - ss_fast_passives
     - ss
     - 125 °C
     - 0.665 V
     - 0.8
     - 0.9
     - crossings

Pins
----

The pins are those of the ``sigwren`` subcircuit in ``spice/sigwren.sp``. Digital pins swing between vss and
vdd.

.. list-table::
   :header-rows: 1
   :widths: 20 10 18 52

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - ref
     - in
     - reference
     - 312.5 MHz reference clock
   * - clk_p, clk_n
     - out
     - output clock
     - complementary transmit clock, 20 fF load each
   * - fdiv
     - out
     - divided clock
     - one rising edge per N output cycles
   * - phase0 to phase4
     - out
     - divided clock
     - Johnson count of fdiv, asynchronous to ref
   * - early
     - out
     - reference
     - 1 after a reference edge at which the divided clock's edge came first
   * - above
     - out
     - reference
     - held node over vmid + 0.09·VDD at the last reference edge
   * - below
     - out
     - reference
     - held node under vmid - 0.09·VDD at the last reference edge
   * - band0 to band4
     - in
     - reference
     - band code, 31 is the fastest band
   * - trim0 to trim4
     - in
     - reference
     - V-to-I gain scale s/16, 16 is mid-scale
   * - ratio0, ratio1
     - in
     - reference
     - ratio1 and ratio0 at 00 give N = 15, 01 gives 16, 10 gives 17 and 11 gives 16
   * - cal
     - in
     - reference
     - 1 forces N = 4 for the frequency count
   * - rst
     - in
     - reference
     - holds the divider in reset
   * - bias_en
     - in
     - reference
     - enables the bias mirror and the V-to-I converter
   * - loop_en
     - in
     - reference
     - enables the PWM driver and the sampler together
   * - sel_lo, sel_mid, sel_hi
     - in
     - reference
     - connect the held node to vlo, vref or vhi
   * - vdd, vss
     - supply
     -
     - 0.7 V ±5%

Calibration logic hook-up
-------------------------

In the product every analog control pin is driven by a flop of ``sigwren_logic`` on the reference clock. The
register bus, the reset and the status outputs go to the host and have no analog net.

.. list-table::
   :header-rows: 1
   :widths: 20 22 10 48

   * - Logic port
     - Analog net
     - Direction
     - Carries
   * - clk
     - ref
     - in
     - reference clock, rising edge
   * - phase[4:0]
     - phase4 to phase0
     - in
     - Johnson code of fdiv, through two synchroniser flops
   * - early
     - early
     - in
     - PFD flag, synchronous to the reference
   * - above, below
     - above, below
     - in
     - window decisions, through two synchroniser flops
   * - band[4:0]
     - band4 to band0
     - out
     - band in use
   * - trim[4:0]
     - trim4 to trim0
     - out
     - trim in use
   * - ratio[1:0]
     - ratio1, ratio0
     - out
     - divide ratio from CTRL, ratio[0] on ratio0
   * - cal
     - cal
     - out
     - high from reset to the end of the gain trim
   * - div_rst
     - rst
     - out
     - high in the reset and bias states
   * - bias_en
     - bias_en
     - out
     - high from the bias state on
   * - loop_en
     - loop_en
     - out
     - high from the close state on
   * - sel_lo, sel_mid, sel_hi
     - sel_lo, sel_mid, sel_hi
     - out
     - held-node presets during calibration
   * - rst_n
     -
     - in
     - asynchronous reset, active low
   * - addr, wdata, we, rdata
     -
     - in, out
     - register bus, written on the rising edge while ``we`` is high
   * - lock, lost, cal_fail, state[3:0]
     -
     - out
     - status, also read in STATUS

Note that ``cal`` forces N = 4 in the swallow counter, whatever ratio0 and ratio1 carry. The loop bench
(``benches/loop_bench.py``) runs the logic through ``benches/loop_logic.sv``, which connects only ref, early,
above, below and phase4 to phase0, so that the bench keeps its own codes, ``loop_en`` and presets
(Testbenches).

The logic's constraint (``flow/``) counts every analog path from the reference edge at the clock pin.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Signal
     - Timing
   * - early
     - arrives 180 ps after the reference edge, from the PFD's flop
   * - above, below
     - arrive 150 ps after the reference edge, from the window comparators
   * - presets and loop_en
     - settled before the sampler's window closes, 460 ps after the edge at ss and 200 ps at ff
   * - phase4 to phase0
     - asynchronous, only their skew is bound (Logic flow)

Registers
---------

The logic has four 16-bit registers.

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

.. list-table:: Register timing
   :header-rows: 1
   :widths: 40 60

   * - Write
     - Takes effect
   * - CTRL with a new ratio, or with restart set
     - the sequence starts again from the preset state, unless it is still in reset or bias
   * - band and trim override enables and values
     - on the last cycle of the preset state, so at the next calibration and nowhere else
   * - CTRL changing only step enable
     - at once, and a pending step is taken on the next edge
   * - STATUS with bit 1 set
     - clears ``lost``

With the band override enabled the search is skipped and the override value is used. With the trim override
enabled the trim state ends after its count at vref and the override value is used.

Normal operation
----------------

Start-up
~~~~~~~~

The sequencer leaves reset on the first reference edge after ``rst_n`` rises. The waits of the bias, preset and
close states are the module parameters ``BIAS_CYCLES``, ``PRESET_CYCLES`` and ``CLOSE_CYCLES``.

.. list-table::
   :header-rows: 1
   :widths: 12 8 60 20

   * - State
     - Code
     - Action
     - Reference cycles
   * - reset
     - 0
     - codes at 16, divider in reset, ``cal`` high
     - 1
   * - bias
     - 1
     - ``bias_en`` high, divider still in reset
     - 24
   * - preset
     - 2
     - held node at vref, divider counting at N = 4, overrides read
     - 16
   * - search
     - 3
     - five binary band steps and one neighbour step, each a 16-cycle count after 4 settle cycles
     - 120
   * - trim
     - 4
     - 144-cycle count at vref, 144-cycle count at vlo or vhi, then the new trim
     - 302
   * - close
     - 5
     - ``cal`` and presets off, ``loop_en`` high
     - 32
   * - watch
     - 6
     - waits for 64 clean cycles
     - 64 or more
   * - locked
     - 7
     - ``lock`` high
     - until lost or restart

The band search counts the divided clock against 4N at the calibration ratio and keeps the band with the
smaller count error. The gain trim chooses the lock side from the count at vref and scales the trim so that the
count difference between vref and that preset meets its target for the ratio (Calibration logic).

Lock
~~~~

In the watch state a cycle is clean when the Johnson count advanced by exactly one and ``early`` is low, and
64 clean cycles in a row set ``lock``. With every watched cycle clean the loop reads locked 559 reference cycles
after reset is released. The ``lock_time`` row of the results table gives the model's lock time at each corner.

Special cases
-------------

Calibration failure
~~~~~~~~~~~~~~~~~~~

``cal_fail`` is cleared on entry to the preset state and set when the searched band's 144-cycle count at vref
lies beyond the fine window (34, 37 and 39 counts from 36N at N = 15, 16 and 17), when the trim result leaves 1
to 31, or when the Johnson code leaves its cycle during the search or the trim. The loop still closes on the
codes found, so the part still has a clock. When the band's count failed the fine window, ``lock`` also stays
low until the next calibration, so a ring short of its range never reads locked. A clamped trim or an
off-cycle code alone does not hold lock off. A band set through the band override is not checked.

Loss of lock
~~~~~~~~~~~~

While locked, ``lost`` is set by ``early`` reading 1 at any edge, or by a second cycle whose count did not
advance by one within 64 cycles of the first. A loss clears ``lock`` and restarts the sequence from the
preset state. ``lost`` stays set until it is cleared through STATUS.

Drift steps and step enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~

One calibration holds only near its own temperature and supply. While locked, 32 consecutive reference cycles
with ``above`` (or ``below``) set step the band by one toward the centre if step enable is set. A step clears
both counters, so the loop settles for at least 32 cycles before the window can cause another. A step in the
direction opposite to the last one is taken only after the held node has read inside both taps for 64
consecutive cycles since that step, and until then step pending is shown. This keeps a bank with a carry
error from hunting between two bands. The band is never stepped past 0 or 31, and a band overridden at the
last calibration is never stepped. Step pending is shown in both cases.

A step moves the transmit clock's phase by several UI within one settling time (the verification report,
Drift cases and band step), so step enable should be set only while the link is idle (Drift after
calibration).

Results
-------

The table is generated by ``make results`` (``studies/results.py``) from the two-core CI run of revision
2214210, which took 6191 s of wall time under ``taskset -c 0,1``, over the 90 minutes that a two-core machine
allows (the verification report, Run cost). Its figures for the specification's rows differ from those of
revisions 8ec26f2, 75cfdc6 and c314188, which other tables name, only in the fourth digit of the spur at ff,
the power and the model agreement, since the prescaler was widened. Schematic figures come from hand-written SPICE with every junction area and perimeter, 0.15 fF of wire
load on every local net and ideal resistors and capacitors scaled by the corner. Model figures come from the
loop model on that corner's schematic measurements. Bandwidth and peaking are those of the count phase at which
that run's calibration started. The gain trim, and with it both figures, moves with the divider's count phase at
reset. No analog block is drawn, so only the routed logic has extracted parasitics.

.. include:: reports/results.rst

The blocks bench (``benches/blocks_bench.py``) measures the band table, the chosen band's tuning curve, the
detector and the sampler on transistors and runs the loop model on them (Testbenches, Loop model). The loop
bench (``benches/loop_bench.py``) settles the loop with a behavioural ring and divider and then runs the whole
transistor loop for ten reference cycles twice from its lock point, once at the lock phase (the hold run) and
once a quarter period ahead (the step run), with the product logic in every run (Testbenches). The ``lock``
rows are 1 only when all three runs read locked and the logic shows lock at the end of each. The duty, settle,
reach, logic, flow and drift benches give the remaining rows, and the benches that simulate no analog corner
stand under tt. ``sample_settle``, ``reach_band0_vlo``, ``reach_band31_vhi``, ``drift_lock`` and the drift-tap
rows are rows of the project's own configuration. A locked part can sit anywhere between the drift taps, and at
vlo or vhi while a step waits with step enable clear, so the drift-tap rows judge the bandwidth and peaking at
the calibrated trim with the lock point moved to each tap (``tap_``) and to vlo and vhi (``rail_``), the worst
over N = 15, 16 and 17 (Loop model). ``power_goal`` and ``jitter_goal`` are goals of 2.5 mW with the routed logic
and 2.5 ps, printed and never judged. How the sign-off judges these rows, and the runs made beyond it, are given in the
Sigwren verification report.

Other figures
~~~~~~~~~~~~~

.. list-table:: Figures not judged by the sign-off (blocks and loop benches of the two-core CI run of revision c314188)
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
   * - Power, locked, at the corners the power row does not judge (mW)
     -
     - 2.21
     - 5.10
     - loop, hold run, schematic

Power
~~~~~

The analog power is the supply current of the whole transistor top level, buffer and loads included, over the
last eight cycles of the loop bench's hold run. The logic runs in Icarus in that run and draws nothing there,
so its power comes from OpenSTA's power report on the routed block in the flow bench, with the typical
libraries, its extracted parasitics, the reference clock at 3.2 ns and every net but the clock tree toggling
once in ten cycles. That activity is stated, not simulated.

.. list-table:: Power at the typical corner (two-core CI run of revision c314188)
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
     - flow bench, routed logic, stated activity
   * - Sum
     - 3.53
     - against at most 12.5 mW

Routed logic
~~~~~~~~~~~~

The flow bench (``benches/flow_bench.py``) runs the logic's OpenROAD flow from an empty folder and times the
routed block at the platform's slow and fast corners with extracted parasitics and a 5% derate (Logic flow).
The worst check at both corners is a hold check, so ``slack_slow`` and ``slack_fast`` in the results table are
hold slacks.

.. list-table:: Routed logic, figures not judged (flow bench of the two-core CI run of revision c314188, routed layout with extracted parasitics)
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Setup slack, slow and fast corners
     - 0.161 ns, 0.050 ns
   * - Cell area, taps and fillers excluded
     - 346.2 µm²
   * - Cells, taps and fillers excluded
     - 3055

Random jitter
~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter is an
estimate from simulated sensitivities and device noise. The noise view of the blocks bench
(``measure/noise_runs.py`` on transistors, ``model/noise.py`` for the loop) takes it at the lock point of
N = 16, shapes each source by the sampled linear loop after gain trim and integrates it from 1 to 100 MHz
(Noise view). Flicker comes from BSIM-CMG's default noise parameters, because the PDK's model cards set none.

.. list-table:: Integrated jitter by source, 1 to 100 MHz (ps, model estimate on schematic measurements; ss from the blocks bench of the two-core CI run of revision c314188, tt and ff from ``benches/blocks_bench.py --noise-at`` run by hand at revision 0ceb9f3)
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

The view's end-to-end check finds it 17 to 19% low for a current at vn, so the V-to-I, bias and vref shares
are likely that much higher and the total at ss about 3.3 ps, still under the stretch limit (the verification
report, Noise view check).

Block decks
~~~~~~~~~~~

Each block has its own deck in ``decks/``, run by ``make deck DECK=NAME CORNER=tt``. The decks are not part of
the sign-off. Their figures are from the schematic with every junction term in place, at tt, ss and ff, on the
revision that each row names. Where a deck and the results table give a figure for the same thing, the results
table's row holds.

.. list-table:: Block decks (figures at tt / ss / ff, schematic)
   :header-rows: 1
   :widths: 14 70 16

   * - Block
     - Figures
     - Revision
   * - pfd
     - UP duty gain 15.9 %/rad at every corner, linear from 5% to 95% of the period, reset pulse 27 / 37 / 20 ps,
       ``early`` reads 0 when the reference comes first and 1 when the divided clock does
     - 5738844
   * - sampler
     - pulse 299 / 456 / 195 ps, C2 settles 0.87 / 0.85 / 0.89 of a step within it
     - 5738844
   * - bias
     - 19.5 / 15.3 / 26.3 µA, settled within 1% in 1.07 / 1.17 / 0.97 ns, output noise 2.32 / 2.14 / 2.59
       pA/√Hz at 1 MHz (flicker from the model's default parameters)
     - 5738844
   * - vtoi
     - biased from the bias block and loaded by the ring: I_center (Ncentre) 203 / 164 / 270 µA, gain of the vn
       diode at vref and mid trim 637 / 483 / 902 µS, 0.90 / 0.71 / 1.26 mW (revisions d7469ce and 6b92b51). With the ring (``decks/vtoi_ring.sp``), the local slope at trim 16
       departs from its value at vref by up to 27 / 27 / 35% from vlo to vhi, beyond the block's 25% window
       (``vtoi_slope_window``)
     - 0ceb9f3
   * - ring
     - biased through the bias block and the V-to-I at mid trim: 32 bands from 2.45 / 1.59 / 3.92 GHz at vlo
       to 8.85 / 5.86 / 13.38 GHz at vhi, largest step 5.6 / 5.6 / 5.2%, adjacent windows overlapping by at least
       364 / 146 / 817 MHz, 2.03 / 1.23 / 3.45 mW at the band nearest 5 GHz
     - 0ceb9f3
   * - buffer
     - driven by the ring: duty of clk_p 49.99 / 50.00 / 50.19% and of clk_n 50.13 / 49.72 / 50.02%, edges
       12.6 / 18.7 / 8.9 ps into 20 fF, 0.14 mW
     - 5738844
   * - prescaler
     - divides by 2 and 3 up to 19 / 14 / 25 GHz, mc window 1.65 / 1.62 / 1.72 clk cycles at 8 / 6.5 / 9 GHz,
       and 1.55 at ss with the junction estimate doubled
     - 6ff9f00
   * - swallow
     - N = 15, 16, 17 and 4 exact at 5 GHz and at 8 / 6.5 / 9 GHz
     - 5738844
   * - johnson
     - every one of the 32 start states reaches the 10-state cycle within 10 edges, one bit changes a step, no
       count error up to 9.6 / 6.5 / 13.5 GHz
     - 5738844
   * - window
     - trips within 2.2 mV of its taps at every corner with at most 1.52 mV of hysteresis, decides within
       200 ps of the reference edge, leaves at most 0.089 mV of kick on the held node, draws 11.6 to 15.0 µA
     - e5432c4

Plots
-----

The plots in ``doc/plots`` are small PNGs, each made by the target named.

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
     - the model's lock from reset at tt, N = 16, with calibration states, band, trim and lock bit
     - ``make drift-plots``
   * - ``phase_noise_ss.png``
     - phase noise by source, free-running and in the closed loop, at ss (model estimate)
     - ``make noise-plot``
   * - ``drift.png``
     - held node, band and lock while the die drifts from -40 °C, 0.665 V to 125 °C, 0.735 V, with and
       without band steps (model)
     - ``make drift-plots``
   * - ``logic_routed.png``
     - the routed calibration logic of an earlier revision with 2195 cells, not redrawn
     - ``make -f flow/Makefile image``

Known limitations
-----------------

No analog block is drawn. Every transistor figure is from the schematic, with junction areas and perimeters
from one per-fin rule and BSIM-CMG's default junction coefficients, because the kit's model cards set none
(the verification report, Junction estimate). The layout's part is represented by the 0.15 fF wire load.

The transistor loop runs for ten reference cycles from its lock point, so it never runs the 64 cycles that the
lock detector counts. Those run only in the settling run with a behavioural ring and divider, and the hold
run's spur is read over eight cycles.

Drift is tracked by band steps only while step enable is set, because each step moves the transmit clock by
several UI.

The V-to-I converter's local slope leaves the block's 25% window at every sign-off corner and at all four
crossings. At ff_slow_passives the model's peaking at N = 17 misses its limit, at ff_hot_low the lower window
comparator's held kick exceeds the crossing rule, and at ss_cold the V-to-I's tail leaves saturation at vlo.
These and the noise view's error stand in ``signoff/pending`` (the verification report, Crossings and Open
items).
