Sample-and-hold
===============

The sample-and-hold joins the hold capacitor C2 to the filter node ``vrc`` through a track switch for a
short window after each rising reference edge and holds it for the rest of the cycle. The held node
``vhold`` drives the V-to-I converter and the window comparators. Three preset switches connect ``vhold``
to the ladder's taps during calibration.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - input
     - reference clock, opens the window on its rising edge
   * - vrc
     - input
     - filter node
   * - vhold
     - output
     - held voltage on C2
   * - vlo, vref, vhi
     - input
     - ladder taps at vmid − 0.175 VDD, VDD/2 and vmid + 0.175 VDD
   * - sel_lo, sel_mid, sel_hi
     - input
     - connect ``vhold`` to vlo, vref or vhi
   * - sample_en
     - input
     - enables the window, tied to ``loop_en`` in the top level
   * - vdd, vss
     - supply
     -

Sample window
-------------

The window is the and of ``ref``, ``sample_en`` and a delayed inverse of ``ref``, so it opens on the
reference edge with no added delay and closes after the delay line. A three-high nand forms it and a 2-fin
inverter drives the switch gates. The delay line has three 1-fin slvt inverters at 20 nm, each loaded by
7.5 fF (scaled by cfactor). They use the flavour of the track switch, so the window and the switch's time
constant move together over corners (note "Sampler window width").

The window opens where ``vrc`` turns from falling to rising. That point follows the PWM's rising edge,
which follows ``ref`` at every duty, while the peak of ``vrc`` moves with the duty. The sample is therefore
taken where ``vrc`` moves least.

Track switch and hold capacitor
-------------------------------

The track switch is a transmission gate of a 4-fin slvt nmos and an equal pmos, so that their channel
charges cancel at the close. C2 is 100 fF (scaled by cfactor), the smallest hold capacitor that the jitter
budget allows. The rule that binds the switch is 70% settling of C2 within one window at ss, which the
``sample_settle`` row of the settle bench checks (datasheet, Results).

Presets
-------

Each preset switch has 4 fins. The vlo switch is an rvt nmos and the vhi switch an rvt pmos, driven through
an inverter on ``sel_hi``, because vhi leaves an nmos little gate drive. The vref switch is an slvt nmos,
because it has only half of VDD as gate drive at mid rail (note "Sampler preset settling"). A preset must
bring ``vhold`` within 1 mV of its tap inside the preset step of 16 reference cycles (51.2 ns).

Testbench
---------

``decks/sampler.sp`` holds three instances, each with its own ladder taps and a 4-fin, 40 nm nmos and
2 fF on ``vhold`` for the V-to-I input. Two sit behind the real filter, driven by a PWM at 50% and 20% duty
that rises 40 ps after the reference edge. They give the window's width and position, the held ripple,
the offset of the held level from the mean of ``vrc``, the pedestal at the close and the ripple on the vref
tap. The third has an ideal step on ``vrc``, which gives the switch's own time constant and the settled
fraction of a step within one window, then the charge injected on a steady input, the droop with
``sample_en`` low, and the three presets from the select edge to 1 mV from the tap. The deck sets
``rshunt=1e10`` (note "Sampler bench operating point").

Results
-------

.. list-table:: Sampler deck, schematic (``make deck DECK=sampler CORNER=X``, revision 5738844)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Window (ps)
     - 299
     - 456
     - 195
   * - Settled fraction of a step within the window
     - 0.87
     - 0.85
     - 0.89

The blocks bench of revision c314188 gives the same window widths in the loop (datasheet, Results). At the
crossings (``make crossings``, revision 78196c5) the slowest preset takes 2.906, 1.514, 1.243 and 2.586 ns
at ss_cold, ff_hot_low, ff_slow_passives and ss_fast_passives (verification report, Crossings).
