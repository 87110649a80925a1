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
clk       input      ring clock from the tap inverter, 0.61 to 0.80 fF of load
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
sweep from 2.5 GHz upward that stops at the first failure. The bench counts the rising edges
of ``out`` before it measures any of them, so a point where the divider drops edges fails
without an ngspice error. ``clk_load_ff`` is the charge drawn through ``clk`` on one rising
edge divided by VDD. ``mc_window_ps`` is found by bisection at the top frequency, with ``mc``
stepped after the eighth rising edge of ``out``. Seven steps over two periods resolve the
window to 1/64 of a cycle.

The bench gives an .ic to ``q1``, ``q2``, ``a1s`` and ``b2s``, because these nodes float at
the operating point. Without it the ff operating point fails.

Results
-------

The figures below come from the schematic with BSIM-CMG's default junction coefficients, at
revision 886223b, each from ``python3 benches/deck.py benches/prescaler.sp --corner C`` with C
set to tt, ss or ff.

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
fmax_ghz             21       15       26
delay_ps             30.8     43.5     22.3
mc_rise_window_ps    222.6    267.1    201.9
mc_fall_window_ps    202.0    241.7    187.0
mc_window_ps         202.0    241.7    187.0
mc_window_cycles     1.62     1.57     1.68
power_mc0_5g_uw      11.19    9.82     12.97
power_mc1_5g_uw      7.95     7.02     9.18
out_rise_ps          8.5      13.0     5.8
out_fall_ps          11.1     16.1     7.9
clk_load_ff          0.68     0.61     0.80
===================  =======  =======  =======

The sweep ends at 26 GHz, so ``fmax_ghz`` is a lower bound at ff. Above about 20 GHz the 15 ps
edges of the bench clock take up most of each half period.

The devices on the path of the rising ``out`` edge and the upper two devices of the first
stage's pull-up are wider than the rest, because the mc window is two clk periods less the
clk-to-out delay and the setup of the first stage.

Dynamic nodes
-------------

``q1`` and ``q2`` float while ``clk`` is low, and the first-stage and second-stage nodes float
in parts of the cycle. In waveform dumps of the testbench at ff (schematic), coupling through
the devices they drive takes ``q1`` to -0.13 V with ``mc`` high and ``q2`` to 0.08 V above VDD. Nets that
switch while ``clk`` is low should not be routed along them.

Leakage is not a limit in the calibrated range. The testbench sweep run at ss with 0.5 and
1 GHz added (schematic) found both ratios right at both frequencies.
