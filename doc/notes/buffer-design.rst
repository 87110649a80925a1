Output buffer
=============

The output buffer takes one node of the ring oscillator and delivers the
complementary clock (``clk_p``, ``clk_n``) to the serializer, whose clock load
is 20 fF on each phase from 4.6 to 5.4 GHz. It contains 20 transistors and no
passive devices besides the wire loads.

The input stage is an inverter of 2 fins on each side in ``rvt``. It must not
be resized, because the ring places identical dummy inverters on its other two
nodes to keep the three stages equally loaded. A second inverter (5:4 fins)
isolates the small input stage from the splitter. Every stage after the input
stage uses ``slvt`` devices, because the higher overdrive reduces the delay
shift caused by a given threshold mismatch.

The splitter drives ``split_p`` through an always-on pass gate and ``split_n``
through an inverter whose delay the pass gate matches. Each branch continues
through a predriver (8:6 fins) and an output inverter (24:18 fins). A
cross-coupled inverter pair on the predriver outputs pulls the two phases
together so that they cross near mid-supply. Its pull-down is deliberately
weak (4:1 fins), which gave the smallest duty-cycle spread across corners.
``clk_p`` is in phase with ``in``.

Ports
-----

========  =========  ==================================================
Port      Direction  Description
========  =========  ==================================================
in        input      ring node (starved-inverter output)
clk_p     output     true clock to the serializer, in phase with ``in``
clk_n     output     complement clock to the serializer
vdd       supply     0.70 V nominal
vss       supply     ground
========  =========  ==================================================

Testbench
---------

``benches/buffer.sp`` drives ``in`` from a 5 GHz pulse with 40 ps linear
edges through 300 ohm. Each output carries 20 fF and a 2-fin inverter on a
separate supply, so ``power_mw`` covers the buffer and the charging of its
loads. Duty cycles and skews are taken at VDD/2 and edge times from 20 to 80%.
The deck then repeats the run with three changes:

* the input raised by 5% of VDD, which is equivalent to lowering the input
  threshold by the same amount (``duty_offset_shift_pct``),
* a degraded input with 80 ps edges and a swing from 5% to 95% of VDD
  (``duty_slow_pct``),
* 50 mismatch samples with a fixed seed, each device shifted by a threshold
  offset of 25 mV/sqrt(nfin) sigma. ``duty_mc_low_pct`` and
  ``duty_mc_high_pct`` cover both outputs, and ``duty_mc_sigma_pct`` is the
  spread of ``clk_p``.

Results
-------

Schematic results from ``benches/buffer.sp`` at 5 GHz:

==========================  =======  =======  =======
Figure                      tt       ss       ff
==========================  =======  =======  =======
duty_p_pct                  50.45    49.98    50.66
duty_n_pct                  49.76    49.84    49.64
skew_ps                     0.53     0.24     0.56
skew_fall_ps                0.11     0.61     -0.04
rise_ps                     12.2     18.1     8.7
fall_ps                     12.9     17.7     9.6
power_mw                    0.139    0.124    0.159
duty_offset_shift_pct       -2.00    -2.01    -2.00
duty_slow_pct               50.94    49.92    51.47
duty_mc_low_pct             48.35    48.13    48.29
duty_mc_high_pct            51.67    51.49    51.86
duty_mc_sigma_pct           0.66     0.72     0.58
==========================  =======  =======  =======

Mismatch is dominated by the fixed input stage. Varying only its two devices
at ss gave a sigma of about 0.8% in a 30-sample run, against 0.72% for the
whole buffer. The input-referred sensitivity is about 0.057% of duty cycle per
millivolt of threshold offset, so any duty-cycle error of the ring node itself
adds directly to these figures.

Every run named here simulates the schematic.
