Sigwren datasheet
=================

Sigwren multiplies a 312.5 MHz reference by 15, 16 or 17 to a 4.6875, 5.0 or 5.3125 GHz transmit clock on
ASAP7 at 0.7 V ±5% from -40 to 125 °C. The loop is a voltage-mode Type-I PLL whose UP-only PWM detector is
followed by a single-pole RC filter and a sample-and-hold clocked by the reference. The ring oscillator is
the loop's only integrator, so the loop locks with a static phase offset that absorbs the residual frequency
error of the band that calibration selects.

Every figure below is from the schematic (hand-written SPICE with junction models, 0.15 fF of wire load on
every local net and ideal resistors and capacitors scaled by the corner), and names the run that made it. No
block is drawn, so there is no extracted figure.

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

The loop bench (``benches/loop.py``, the ``loop`` bench of ``signoff/sigwren.toml``) measures the band table
and the detector on the blocks, presets the held node near its lock voltage, closes the loop with the
reference a quarter period early of its lock phase and runs it for 40 reference cycles and then a 66-cycle
tail, of which 64 are judged. The figures below are from one run of it at each corner, ratio 16 and mid
trim.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Locked over the tail
     - 1
     - 1
     - stopped
     - 1 (tt binds now, every corner later)
   * - Reference spur (dBc)
     - -60.5
     - -59.9
     - none
     - at most -35
   * - Power, locked (mW)
     - 2.45
     - 1.57
     - none
     - at most 12.5 at tt
   * - Settling to 2% of a period (ns)
     - 58
     - 77
     - none
     -
   * - Static phase error at lock (% of a period)
     - 62.1
     - 67.5
     - none
     -
   * - Band chosen at vmid
     - 19
     - 29
     - none
     -
   * - Band table at vmid (GHz)
     - 2.93 to 8.23
     - 1.82 to 5.44
     - none
     - 4.6 to 5.4 covered
   * - Fine window of that band (GHz)
     - 4.52 to 5.19
     - 4.59 to 5.11
     - none
     -
   * - Detector gain (mV/rad)
     - 54.1
     - 49.5
     - none
     -
   * - Sample pulse (ps), C2 settle fraction
     - 290, 0.76
     - 442, 0.76
     - none
     - settle at least 0.70
   * - Ripple on vref, vmid, vhold (mV p-p)
     - 0.016, 0.69, 3.1
     - 0.015, 0.51, 3.9
     - none
     -
   * - CPU time of the bench (s)
     - 1750
     - 1701
     - none
     -

At ff the closed-loop run stops with "timestep too small" just after the first divider edges reach the PFD,
and the bench prints no figure from a run that did not finish, so the ff column is empty. The cause is
described in the design notes and the rows stand open.

The spur is read from the phase modulation of clk_p's rising edges at 312.5 MHz over the tail, which is run
at 200 steps a 5 GHz cycle. The jitter, bandwidth, peaking, lock time and model-agreement rows, the duty cycle
under mismatch and the logic's rows are not built yet and are listed in ``signoff/pending``.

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
   * - vtoi
     - I_center 50.2 / 50.2 / 51.3 µA, gain at mid trim 122 / 92 / 156 µS, 0.18 mW
   * - ring
     - 32 bands, largest step 5.1 / 5.5 / 4.4%, 1.98 / 1.24 / 3.09 mW at 5 GHz
   * - buffer
     - duty 50.5 / 50.0 / 50.7%, 50 seeded mismatch samples within 48.1% to 51.9%, 0.14 mW
   * - prescaler
     - divides by 2 and 3 up to 26 / 19 / 26 GHz (the sweep's limit at tt and ff)
   * - swallow
     - N = 15, 16, 17 and 4 exact at 5 GHz and at 8 / 6.5 / 9 GHz
   * - johnson
     - every one of the 32 start states reaches the 10-state cycle within 10 edges, one bit changes a step

Run cost
--------

The closed transistor loop has about 270 BSIM-CMG devices, and ngspice spends nearly all of its time loading
them (about 1.6 ms a Newton iteration at tt). Before the run length was fixed, a 2 ns slice of the whole loop
at ss with 1 ps steps was timed on one core: 11.5 s of CPU for 2015 time points and 5094 iterations, or
5.7 ms a point (9.8 s at tt). The loop bench therefore runs in three parts:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Part
     - Step
     - Length
   * - open-loop pre-run
     - 3.93 ps
     - 10 ns of reset plus 3.5 reference cycles, to find the divider's first edges
   * - settling run
     - 3.93 ps
     - 40 reference cycles from loop close (50 steps a 5 GHz cycle)
   * - tail run
     - 0.993 ps
     - 66 reference cycles, of which 64 are judged (200 steps a 5 GHz cycle, for the spur)

The tail restarts from the settling run's node voltages (``wrnodev``) with an operating point solved around
them. The tail is about 213,000 time points, about 20 minutes at ss, and the closed-loop parts together take
about 26 minutes a corner, so the whole transistor loop fits the 30 minutes a corner that the specification
allows and the two-run method with behavioural blocks is not used. The band table, fine window and detector
runs add about 7 minutes. The loop bench prints its own CPU time as ``cpu_s``.
