Sigwren datasheet
=================

Sigwren multiplies a 312.5 MHz reference by 15, 16 or 17 to a 4.6875, 5.0 or 5.3125 GHz transmit clock on
ASAP7 at 0.7 V ±5% from -40 to 125 °C. The loop is a voltage-mode Type-I PLL whose UP-only PWM detector is
followed by a single-pole RC filter and a sample-and-hold clocked by the reference. The ring oscillator is
the loop's only integrator, so the loop locks with a static phase offset that absorbs the residual frequency
error of the band that calibration selects.

Every figure below names the run that made it and says whether it comes from the schematic (hand-written
SPICE with junction models, 0.15 fF of wire load on every local net and ideal resistors and capacitors scaled
by the corner) or from the loop model on that corner's schematic measurements. No block is drawn, so there is
no extracted figure.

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
   * - vdd, vss
     - supply
     - 0.7 V ±5%

Results
-------

Two command benches of ``signoff/sigwren.toml`` make the figures at each corner. The blocks bench
(``benches/blocks.py``) measures the band table, the tuning curve of the chosen band and the detector on
transistors and runs the loop model on them. The loop bench (``benches/loop.py``) makes the same
measurements, presets the held node at the model's lock voltage for the model's band and trim, closes the
whole transistor loop a quarter period off its lock phase for 26 reference cycles and reads lock, spur and
power from a further 16-cycle tail. The figures below are from the whole sign-off run (``make check``) of this
revision. The model rows give the worst of ratios 15, 16 and 17.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 16 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Lowest frequency any band reaches (GHz)
     - 2.73
     - 1.70
     - 4.54
     - at most 4.6
     - blocks, schematic
   * - Highest frequency any band reaches (GHz)
     - 8.76
     - 5.72
     - 13.54
     - at least 5.4
     - blocks, schematic
   * - Smallest overlap of adjacent bands (MHz)
     - 333
     - 162
     - 648
     - at least 0
     - blocks, schematic
   * - Largest step between adjacent bands (%)
     - 5.1
     - 6.1
     - 4.4
     -
     - blocks, schematic
   * - Closed-loop bandwidth after gain trim (MHz)
     - 14.7 to 15.8
     - 14.3 to 14.8
     - 13.5 to 17.7
     - 8 to 25
     - blocks, model
   * - Closed-loop peaking (dB)
     - 0.05
     - 0.37
     - 0
     - at most 2
     - blocks, model
   * - Lock time from reset (µs)
     - 1.63
     - 1.63
     - 1.63
     - at most 2
     - blocks, model
   * - Band and trim for N = 15, 16, 17
     - 17/16, 19/17, 21/16
     - 28/20, 29/22, 31/20
     - 0/15, 1/15, 4/16
     -
     - blocks, model
   * - Oscillator gain at the lock voltage, N = 16 (GHz/V)
     - 2.91
     - 3.01
     - 2.88
     -
     - blocks, model on the measured curve
   * - Local slope at vlo, vref, vhi, trim 16 (GHz/V)
     - 2.66, 2.76, 2.51
     - 2.26, 2.43, 2.05
     - 2.99, 3.08, 2.62
     -
     - blocks, schematic
   * - Detector gain (mV/rad)
     - 52.9
     - 49.5
     - 56.1
     -
     - blocks, schematic
   * - Sample pulse (ps), C2 settle fraction
     - 290, 0.81
     - 442, 0.83
     - 190, 0.80
     - settle at least 0.70
     - blocks, schematic
   * - Transistor loop locked
     - 1
     - 1
     - 1
     - 1
     - loop, schematic
   * - Reference spur (dBc)
     - -55.3
     - -47.6
     - -63.7
     - at most -35
     - loop, schematic
   * - Power, locked (mW)
     - 3.19
     - 2.14
     - 5.05
     - at most 12.5 at tt
     - loop, schematic
   * - Settling from a quarter-period error (ns)
     - 55
     - 64
     - 29
     -
     - loop, schematic
   * - Static phase error at lock (% of a period)
     - 61.8
     - 64.9
     - 57.0
     -
     - loop, schematic
   * - Model against transistors, phase step (% of the initial error)
     - 3.0
     - 4.5
     - 3.8
     - at most 20
     - loop, schematic and model
   * - CPU time, blocks and loop benches (s)
     - 642, 1974
     - 643, 1921
     - 658, 2051
     -
     -

The logic bench (``benches/logic.py``) runs the calibration logic on Icarus with cocotb around the model's
analog part at each corner's measured records, and an Icarus reset test. It reports no failing case and no
unknown output after reset. The whole CI run took 1957 s of wall time on 8 cores.

The spur is read from the phase modulation of clk_p's rising edges at 312.5 MHz over the tail. The jitter
and duty-cycle rows and the logic's flow and slack are not built yet and are listed in ``signoff/pending``.

The plots in ``doc/plots`` (band table and tuning curve, phase error and held voltage through lock, at tt, ss
and ff) are generated by ``benches/plots.py`` (``make plots``) from the loop bench's run folders of that
sign-off run.

Block benches
-------------

Each block has its own bench in ``benches/``, run by ``make deck BENCH=NAME CORNER=tt``. Their figures are
from the schematic and were run at tt, ss and ff when the blocks were designed.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Figures (tt / ss / ff)
   * - pfd
     - UP duty gain 15.9 %/rad at every corner, linear from 5% to 95% of the period, reset pulse 21 / 28 / 16 ps,
       ``early`` reads 0 when the reference comes first and 1 when the divided clock does
   * - sampler
     - pulse 291 / 442 / 190 ps, C2 settles 0.86 / 0.84 / 0.88 of a step within it
   * - bias
     - 18.95 / 13.59 / 27.03 µA, settled within 1% in 0.05 ns, output noise 2.68 / 2.33 / 3.11 pA/√Hz at 1 MHz
       (flicker from the model's default parameters)
   * - vtoi
     - biased from the bias block: I_center 48.0 / 36.2 / 68.6 µA, gain at vref and mid trim 120 / 90 / 175 µS,
       0.86 / 0.60 / 1.29 mW with the bias. With the ring, the local slope at trim 16 stays within 13.2 / 12.9 /
       19.1% of its value at vref from vlo to vhi (``benches/vtoi_ring.sp``)
   * - ring
     - biased through the bias block and the V-to-I at mid trim: 32 bands from 2.74 / 1.72 / 4.55 GHz at vlo
       to 8.77 / 5.72 / 13.55 GHz at vhi, largest step 5.0 / 5.4 / 4.3%, adjacent windows overlapping by at least
       329 / 168 / 646 MHz, 1.99 / 1.19 / 3.45 mW at the band nearest 5 GHz
   * - buffer
     - driven by the ring: duty of clk_p 50.08 / 50.00 / 50.26% and of clk_n 50.14 / 49.84 / 50.05%, one sigma
       of a first-stage device moves it 0.36 to 0.37% at ss, edges 12.2 / 18.1 / 8.7 ps into 20 fF, 0.14 mW
   * - prescaler
     - divides by 2 and 3 up to 26 / 19 / 26 GHz (the sweep's limit at tt and ff)
   * - swallow
     - N = 15, 16, 17 and 4 exact at 5 GHz and at 8 / 6.5 / 9 GHz
   * - johnson
     - every one of the 32 start states reaches the 10-state cycle within 10 edges, one bit changes a step

Run cost
--------

The closed transistor loop has about 270 BSIM-CMG devices, and ngspice spends nearly all of its time loading
them. Every transient runs at a 0.993 ps step, since a 3.93 ps step at ff let one failed Newton iteration turn
every node into NaN. The loop bench runs in two parts after its block measurements:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Part
     - Step
     - Length
   * - open-loop pre-run
     - 0.993 ps
     - reset plus a few reference cycles, to find the divider's first edges
   * - closed loop
     - 0.993 ps
     - 26 reference cycles of settling from loop close and a 16-cycle tail (``doc/notes/loop-run-length.rst``)

A closed-loop cycle costs about 20 s of CPU at tt and 30 s at ff. The block measurements run on the
oscillator path alone, two ngspice runs at a time (``SIGWREN_WORKERS``), and take about 11 minutes of CPU a
corner. In the sign-off run the loop bench printed ``cpu_s`` of 1974, 1921 and 2051 s at tt, ss and ff, over
the 25 minutes aimed at, and the whole CI run took 1957 s of wall time on 8 cores. The closed loop stays under
the 30 minutes a corner that the specification allows, so the two-run method with behavioural blocks is not
used.
