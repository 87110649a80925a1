Noise view check
================

The noise view turns the V-to-I converter's, the bias mirror's and the vref tap's device noise into the ring's
frequency noise through frozen ``.noise`` decks. There the ring's frequency is the sensitivity to vn times
v(vn) plus the sensitivity to vp times v(vp), averaged over instants of the cycle and scaled by
``noise_gain_scale`` onto the tuning slope at the lock voltage. This check drives the same chain with a known
current and compares its prediction with a transistor transient of the free-running ring.

Method
------

The study script ``benches/noise_check.py`` takes a blocks record at ss with its noise entry and runs the
oscillator path at the record's lock point (band, trim and the held node's start ``hold_start_v``), with the
sampler open as in the noise runs. A sine current of 10 uA amplitude is injected into vn from 2 ns, at 1 MHz
in one run and at 10 MHz in another, and a third run has no injection. Every transient uses trap integration
at the benches' 0.993 ps maximum step and runs to 60 ns. Each cycle's frequency on clk_p, less that of the
run without injection, is fitted with a cosine and a sine of the tone from 4 to 58 ns, which gives the
deviation's amplitude and phase. The 1 MHz window covers 0.054 of the tone's period, so that reading rests
mostly on the part in phase with the current.

The prediction comes from the frozen decks of the noise view at four instants of one cycle of the run without
injection, each with an AC current of 1 A into vn and the held node's source silent. The mean of v(frequency)
is scaled by ``noise_gain_scale`` and by the injected current. No device noise enters the check, so the
BSIM-CMG model's default flicker parameters play no part in it. The script fails if the held node leaves the
lock voltage by more than 2 mV in any of the three runs.

Results
-------

Schematic at ss (0.665 V, 125 °C, R +20%, C +10%), revision 0f5c7e0, with the junction rule's areas and
perimeters set to zero, because at this revision the ring at ss no longer reaches 5 GHz. The command was
``python3 benches/noise_check.py /tmp/sigwren-noise/fix1/blocks.json --out /tmp/sigwren-noise/check2``,
started through a wrapper that only zeroes the junction rule. The record comes from the noise runs in
``/tmp/sigwren-noise/fix1`` at band 29, trim 22 and 0.3691 V, where the tuning slope is 3.014 GHz/V and
``noise_gain_scale`` is 0.969. The held node stayed at 0.3691 V in all three runs.

.. list-table::
   :header-rows: 1

   * - Tone
     - Measured deviation
     - Predicted deviation
     - Measured over predicted
     - Phase, measured against predicted
     - Predicted without the gain scale
   * - 1 MHz
     - 20.99 MHz
     - 20.36 MHz
     - 1.031
     - +0.07°
     - 21.01 MHz
   * - 10 MHz
     - 20.53 MHz
     - 20.36 MHz
     - 1.008
     - −0.04°
     - 21.00 MHz

The view's chain from a current at vn to the ring's frequency agrees with the transistors within 3.1% in
amplitude and 0.1° in phase, so the shares of the jitter that the V-to-I, bias and vref carry on vn are within
about 3% of what the transistors give. Without the gain scale the frozen decks alone agree within 0.1% at 1
MHz and 2.3% at 10 MHz. The gain scale lowers the prediction by 3%, because the frozen decks' gain from the
held node at the lock voltage (3.109 GHz/V) lies that much above the slope of the model's tuning curve there
(3.014 GHz/V). That curve is a cubic fitted to seven held voltages at each of trims 8, 16 and 31, taken as a
quadratic in the trim, so its slope at trim 22 carries the fit's error. The loop model takes its bandwidth
from the same slope.

With junction areas and the resized bias, V-to-I and ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same check on the circuits of the sign-off, schematic at ss, revision 0ceb9f3, with every junction term in
place, ``make noise-check RECORD=tests/cases/blocks_ss.json`` (record from the blocks bench at that revision:
band 29, trim 19, 0.3222 V, ``noise_gain_scale`` 0.973). The held node stayed at 0.3222 V in all three runs.
Revision 961d0d5, with rdeg at 8 kOhm, gave ratios of 1.191 and 1.167.

.. list-table::
   :header-rows: 1

   * - Tone
     - Measured deviation
     - Predicted deviation
     - Measured over predicted
     - Phase, measured against predicted
     - Predicted without the gain scale
   * - 1 MHz
     - 21.15 MHz
     - 17.71 MHz
     - 1.194
     - +0.07°
     - 18.20 MHz
   * - 10 MHz
     - 20.71 MHz
     - 17.71 MHz
     - 1.170
     - −0.02°
     - 18.20 MHz

Here the view under-predicts the ring's response to a current at vn by 17 to 19%, and the frozen decks alone by
14 to 16%, while the phase still agrees. The gain scale cannot account for it, since it corrects the common
scale of the vn and vp sensitivities from the held node, which moves both, and this check moves vn alone. The
probable cause is the split between the two sensitivities, which the view solves from 8 uA probes on vn and vp
and which moved with the resized ring (the vp sensitivity rose from -2.46 to -3.32 GHz/V at ss). If every
V-to-I, bias and vref share is raised by 19%, the jitter at ss of the same record rises from 2.83 ps to about
3.3 ps. The error stays open in ``signoff/pending`` until the view's split is checked on vp as well and
corrected.

Running
-------

``make noise-check`` runs the script outside CI on the last blocks record at ss (``RECORD`` names another)
and writes the runs to ``build/noise_check``.
