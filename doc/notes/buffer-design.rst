Output buffer
=============

The output buffer takes the ring node ``out`` and delivers the complementary
clock (``clk_p``, ``clk_n``) to the serializer, whose clock load is 20 fF on
each phase from 4.6 to 5.4 GHz. It contains 20 transistors and no passive
devices besides the wire loads. ``clk_p`` is in phase with ``in``.

The input stage is an ``rvt`` inverter of 6 fins in the pull-up and 9 in the
pull-down. The ring's other two nodes carry dummy inverters that must equal
it, so that the three stages are equally loaded, and any change to the input
stage must be copied into the ring. The 15 fins set the duty-cycle error
caused by threshold mismatch in this stage, which dominates the buffer. The
6:9 ratio puts the trip point below mid-supply. The ring's rising edge is
slower than its falling edge (36.0 and 27.9 ps from 20 to 80% at ss), so a
lower trip point lengthens the high phase and brings the duty at ss to 50%.

A second inverter (10:8 fins) isolates the input stage from the splitter.
Every stage after the input stage uses ``slvt`` devices, because the higher
overdrive reduces the delay shift caused by a given threshold mismatch. The
splitter drives ``split_p`` through an always-on pass gate and ``split_n``
through an inverter whose delay the pass gate matches. Each branch continues
through a predriver (8:6 fins) and an output inverter (24:18 fins). A
cross-coupled inverter pair (4:1 fins) on the predriver outputs pulls the two
phases together so that they cross near mid-supply.

Ports
-----

========  =========  ==================================================
Port      Direction  Description
========  =========  ==================================================
in        input      ring node ``out``, 6:9 fins of ``rvt`` gate load
clk_p     output     true clock to the serializer, in phase with ``in``
clk_n     output     complement clock to the serializer
vdd       supply     0.70 V nominal
vss       supply     ground
========  =========  ==================================================

Testbench
---------

``benches/buffer.sp`` drives the buffer from the ring itself. The bias block
feeds the V-to-I converter, whose held input is tied to the ladder's ``vref``
tap at trim 16, and the ring runs at the band nearest 5 GHz on that chain
(band 19 at tt, 29 at ss and 1 at ff, chosen by the supply). The ring's
``div`` output drives the prescaler with ``mc`` low, and the prescaler output
carries 2 fF and a 2-fin inverter. The buffer has a supply of its own, so
``power_mw`` covers the buffer and the charging of its loads. Each output
carries 20 fF and a 2-fin inverter on a separate supply.

Duty cycles are taken at VDD/2 over six whole cycles from 2 ns on, which spans
whole periods of the prescaler at either modulus. ``duty_ring_pct`` is the
duty of the ring node itself. Skews are taken at VDD/2, edges from 20 to 80%,
and ``rise_ps`` and ``fall_ps`` give the slower of the two outputs. Every run
also measures a 40% pulse on a node of its own, and the bench fails when that
reading is more than 0.01% off.

At ss the bench repeats the run with the ``delvtrand`` of one device of the
first two stages set to minus and then plus one sigma (25 mV divided by the
square root of its fin count). ``shift_p_DEVICE_down_pct`` and the other
``shift_*`` figures give the change of each output's duty from the nominal
run. ``shift_rss_p_pct`` and ``shift_rss_n_pct`` are the root-sum-square over
the four devices of the mean square of each device's two shifts, an estimate
of the duty sigma that these devices cause.

Results
-------

Schematic results from ``benches/buffer.sp``:

=====================  =======  =======  =======
Figure                 tt       ss       ff
=====================  =======  =======  =======
band                   19       29       1
f_ghz                  4.932    4.886    5.005
duty_ring_pct          49.05    49.50    48.88
ring_rise_ps           35.0     36.0     33.5
ring_fall_ps           28.2     27.9     28.5
duty_p_pct             50.08    50.00    50.26
duty_n_pct             50.14    49.84    50.05
skew_ps                0.73     0.51     0.71
skew_fall_ps           0.27     0.81     0.08
rise_ps                12.2     18.1     8.7
fall_ps                12.9     17.6     9.6
power_mw               0.139    0.123    0.162
=====================  =======  =======  =======

Duty shift at ss for a one-sigma threshold offset, in percent of the period:

===========  =====  ==========  ==========  ==========  ==========
Device       Fins   clk_p, -1σ  clk_p, +1σ  clk_n, -1σ  clk_n, +1σ
===========  =====  ==========  ==========  ==========  ==========
stage1_pu    6      0.362       -0.355      -0.362      0.356
stage1_pd    9      -0.367      0.364       0.367       -0.364
stage2_pu    10     -0.082      0.083       0.081       -0.081
stage2_pd    8      0.095       -0.093      -0.093      0.092
===========  =====  ==========  ==========  ==========  ==========

The root-sum-square of these shifts is 0.527% on each output. The other 16
devices add 0.23% in root-sum-square, at most 0.12% each, so the buffer's duty
sigma at ss is about 0.57% (one device at a time in a deck built from
``benches/buffer.sp``).

Across the fine window the duty hardly moves. With the held input at ``vlo``
and at ``vhi`` instead of ``vref`` (4.62 and 5.16 GHz at ss), ``clk_p`` read
50.02% and 50.00% and ``clk_n`` 49.83% and 49.84%. At ss and -40 C with the
held input at ``vlo`` (5.05 GHz) they read 50.37% and 50.17%. These runs are
decks built from ``benches/buffer.sp``.

Every run named here simulates the schematic.
