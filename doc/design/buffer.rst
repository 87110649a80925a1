Output buffer
=============

The output buffer (``spice/buffer.sp``) takes the ring node ``out`` and delivers the complementary clock
(``clk_p``, ``clk_n``) to the serializer, whose clock load is 20 fF on each phase from 4.6 to 5.4 GHz. It is
an inverter chain that ends in a complementary splitter, with ``clk_p`` in phase with the input. It contains
20 transistors and no design passives.

Ports
-----

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
in        input      ring node ``out``, 6:9 fins of rvt gate load
clk_p     output     true clock to the serializer, in phase with ``in``
clk_n     output     complement clock to the serializer
vdd       supply     0.70 V nominal
vss       supply     ground
========  =========  ==================================================

Input stage
-----------

The input stage is an rvt inverter of 6 fins in the pull-up and 9 in the pull-down (20 nm). The ring's other
two nodes carry tap inverters that must equal it, so that the three stages are loaded alike, and any change
to the input stage must be copied into the ring (Ring oscillator, Loads and taps).

The 15 fins set the duty error that threshold mismatch causes in this stage, which leads the buffer's
mismatch. The 6:9 ratio puts the trip point below mid-supply. The ring's rising edge is slower than its
falling edge, so a lower trip point lengthens the high phase and brings the duty at ss to 50% (Duty cycle
under ring drive).

Second stage and splitter
-------------------------

A second inverter (10:8 fins) isolates the input stage from the splitter. Every stage after the input stage
uses slvt devices, because the higher overdrive lowers the delay shift that a given threshold offset
causes. With rvt devices throughout, the mismatch run of the first-cut bench at ss (50 samples, buffer
driven by an ideal 40 ps ramp) spread the duty with a sigma of 0.83%, and with slvt after the input stage
0.72% (revision cf2546a, schematic). Larger predrivers and output inverters (10:8 and 32:24 fins) did not
narrow the spread at ss and stopped the mismatch run at ff with "timestep too small", so they were not used.

The splitter drives ``split_p`` through an always-on pass gate (4 NMOS and 3 PMOS fins) and ``split_n``
through an inverter (5:3 fins) whose delay the pass gate matches. Each branch continues through a predriver
(8:6 fins, a fanout of three into the driver) and an output inverter (24:18 fins). A cross-coupled inverter
pair (4:1 fins) on the predriver outputs, where the edges are fastest, pulls the two phases together so that
they cross near mid-supply. The notes Output edge rate and Splitter loading record the earlier arrangements
and why they failed.

Testbench
---------

``decks/buffer.sp`` drives the buffer from the ring itself. The bias mirror feeds the V-to-I, whose held
input is tied to the ladder's vref tap at trim 16, and the ring runs on band 19 at tt, 29 at ss and 1 at ff,
chosen by the supply. The ring's ``div`` output drives the prescaler with ``mc`` low, and the prescaler output
carries 2 fF and a 2-fin inverter. Each output carries 20 fF and a 2-fin inverter on a separate supply. The
buffer has a supply of its own, so ``power_mw`` covers the buffer and the charging of its loads. Every run
starts from ``uic`` with every dynamic node set.

Duty cycles are taken at VDD/2 over six whole cycles from 2 ns on, which spans whole periods of the prescaler
at either modulus. ``duty_ring_pct`` is the duty of the ring node itself. Skews are taken at VDD/2 and edges
from 20 to 80%, and ``rise_ps`` and ``fall_ps`` give the slower of the two outputs. Every run also measures a
40% pulse on a node of its own, and the deck fails when that reading is more than 0.01% off.

At ss the deck repeats the run with the ``delvtrand`` of one device of the first two stages set to minus and
then plus one sigma (25 mV over the root of its fin count). ``shift_p_DEVICE_down_pct`` and the other
``shift_*`` figures give the change of each output's duty from the nominal run. ``shift_rss_p_pct`` and
``shift_rss_n_pct`` are the root-sum-square over the four devices of the mean square of each device's two
shifts, an estimate of the duty sigma that these devices cause.

Results
-------

.. list-table:: ``decks/buffer.sp``, revision 5738844, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Duty of ``clk_p`` (%)
     - 49.99
     - 50.00
     - 50.19
   * - Duty of ``clk_n`` (%)
     - 50.13
     - 49.72
     - 50.02
   * - Edge time into 20 fF (ps)
     - 12.6
     - 18.7
     - 8.9

The buffer draws 0.14 mW in the same run. The figures below were read before junction areas were added and
have no later record.

.. list-table:: ``decks/buffer.sp``, revision 805b448, schematic before junction areas
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ring frequency (GHz)
     - 4.932
     - 4.886
     - 5.005
   * - ``duty_ring_pct``
     - 49.05
     - 49.50
     - 48.88
   * - Ring rise and fall, 20 to 80% (ps)
     - 35.0, 28.2
     - 36.0, 27.9
     - 33.5, 28.5
   * - ``skew_ps``, ``skew_fall_ps``
     - 0.73, 0.27
     - 0.51, 0.81
     - 0.71, 0.08

Across the fine window the duty hardly moves. With the held input at vlo and at vhi instead of vref (4.62
and 5.16 GHz at ss), ``clk_p`` read 50.02% and 50.00% and ``clk_n`` 49.83% and 49.84%. At ss and -40 °C with
the held input at vlo (5.05 GHz) they read 50.37% and 50.17% (decks built from ``decks/buffer.sp``,
revision 805b448, schematic before junction areas).

Mismatch
--------

.. list-table:: Duty shift at ss for a one-sigma threshold offset, % of the period (``decks/buffer.sp``, revision 805b448, schematic before junction areas)
   :header-rows: 1

   * - Device
     - Fins
     - ``clk_p``, -1σ
     - ``clk_p``, +1σ
     - ``clk_n``, -1σ
     - ``clk_n``, +1σ
   * - stage1_pu
     - 6
     - 0.362
     - -0.355
     - -0.362
     - 0.356
   * - stage1_pd
     - 9
     - -0.367
     - 0.364
     - 0.367
     - -0.364
   * - stage2_pu
     - 10
     - -0.082
     - 0.083
     - 0.081
     - -0.081
   * - stage2_pd
     - 8
     - 0.095
     - -0.093
     - -0.093
     - 0.092

The root-sum-square of these shifts is 0.527% on each output. The other 16 devices add 0.23% in
root-sum-square, at most 0.12% each, so the buffer's duty sigma at ss is about 0.57% (one device at a time
in decks built from the same deck). The specification's duty rows are judged by the duty bench
(``benches/duty_bench.py``) over 30 seeds on the whole clock path, whose figures are in the datasheet
(Results).
