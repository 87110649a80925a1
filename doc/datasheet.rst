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

RESULTS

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
