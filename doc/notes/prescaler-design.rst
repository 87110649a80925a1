TSPC 2/3 prescaler
==================

The prescaler divides the ring clock by 2 when ``mc`` is low and by 3 when ``mc`` is high. It
contains two true single-phase clock flops and an output buffer, 26 transistors in ``rvt`` at
minimum length, and no passive devices besides the wire loads.

Each flop has three stages: a first stage that is transparent while ``clk`` is low, a
precharged second stage, and an output stage that is driven while ``clk`` is high. The output
of a flop is the value of its first stage at the rising ``clk`` edge. The first stage of the
first flop is an AND-OR-invert gate, so ``q1`` becomes not (``q1`` or ``q2`` and ``mc``). The
second flop copies ``q1`` through the buffer node ``q1b``. Two inverters from ``q1`` drive
``out``, which is therefore in phase with ``q1``.

Every state enters the counting cycle on the next ``clk`` edge, so the block needs no reset.
``mc`` only acts in state 01, and that state is always entered on the ``clk`` edge after the
one that raises ``out``.

=====  ==========================  ==========================
Mode   Sequence of (q1, q2)        ``out``
=====  ==========================  ==========================
mc=0   10, 01, 10                  high one cycle, low one
mc=1   10, 01, 00, 10              high one cycle, low two
=====  ==========================  ==========================

Ports
-----

========  =========  ===========================================================
Port      Direction  Description
========  =========  ===========================================================
clk       input      ring clock from the tap inverter, 0.57 to 0.73 fF of load
mc        input      modulus control from the swallow counter, high for 3
out       output     divided clock to the swallow counter, rises with ``q1``
vdd       supply     0.70 V nominal
vss       supply     ground
========  =========  ===========================================================

Modulus control timing
----------------------

``mc`` is sampled on the second rising ``clk`` edge after the edge that raises ``out``. It
may change at any time after the rising edge of ``out`` and must have settled
``mc_window_ps`` later (both at VDD/2). The limit comes from the three-high pull-up of the
first stage, so a falling ``mc`` is the binding direction. The limit is at least 1.5 ``clk``
cycles at the top frequency of every corner.

Testbench
---------

``benches/prescaler.sp`` drives ``clk`` from a pulse with 15 ps edges through a kit inverter
(2:2 fins) and ``mc`` through a second kit inverter. ``out`` carries 2 fF and a 2:2 inverter.
The block has its own supply, so the power covers the block and the charging of ``out``.
Ratios are taken from the rising edges 3 and 23 of ``out``, and a ratio only counts as right
when ``out`` also swings to within 10% of both rails. ``fmax_ghz`` is the last point of a
sweep from 2.5 GHz upward that stops at the first failure. ``clk_load_ff`` is the charge
drawn through ``clk`` on one rising edge divided by VDD. ``mc_window_ps`` is found by
bisection at the top frequency, with ``mc`` stepped after the eighth rising edge of ``out``.

The bench gives an .ic to ``q1``, ``q2``, ``a1s`` and ``b2s``, because these nodes float at
the operating point. Without it the ff operating point fails.

Results
-------

Schematic results from ``benches/prescaler.sp``:

===================  =======  =======  =======
Figure               tt       ss       ff
===================  =======  =======  =======
top_ghz              8        6.5      9
ratio_mc0_2g5        2        2        2
ratio_mc1_2g5        3        3        3
ratio_mc0_5g         2        2        2
ratio_mc1_5g         3        3        3
ratio_mc0_top        2        2        2
ratio_mc1_top        3        3        3
fmax_ghz             26       19       26
delay_ps             35.9     50.2     26.4
mc_rise_window_ps    217.0    260.2    198.8
mc_fall_window_ps    198.8    237.9    184.2
mc_window_ps         198.8    237.9    184.2
mc_window_cycles     1.59     1.55     1.66
power_mc0_5g_uw      8.31     7.25     9.69
power_mc1_5g_uw      5.86     5.14     6.82
out_rise_ps          11.9     18.2     8.1
out_fall_ps          9.9      14.3     7.2
clk_load_ff          0.63     0.57     0.73
===================  =======  =======  =======

The sweep ends at 26 GHz, so ``fmax_ghz`` is a lower bound at tt and ff. Above about 20 GHz
the 15 ps edges of the bench clock take up most of each half period.

Dynamic nodes
-------------

``q1`` and ``q2`` float while ``clk`` is low, and the first-stage and second-stage nodes float
in parts of the cycle. In waveform dumps of the testbench at ff (schematic), coupling through
the devices they drive takes ``q1`` to -0.13 V with ``mc`` high and ``q2`` to 0.08 V above VDD. Nets that
switch while ``clk`` is low should not be routed along them.

Leakage is not a limit in the calibrated range. The testbench sweep run at ss with 0.5 and
1 GHz added (schematic) found both ratios right at both frequencies.
