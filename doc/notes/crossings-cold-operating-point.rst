Prescaler and buffer decks without an operating point at −40 °C
===============================================================

The prescaler deck lost its operating point twice at −40 °C, each time with every node at NaN.

* At ff with ``mc`` low, gmin and source stepping did not recover. Node a1s then sits between two off
  devices, and an ``.ic`` on a1s alone made the operating point converge. The deck then gave an ``.ic`` to
  a1s, b2s, ``q1`` and ``q2``, which converged at tt, ss and ff, with a singular matrix at an internal node
  of nn10 that gmin stepping cleared (schematic, recorded at revision 1a1564d).
* At ss_cold (ss, −40 °C, 0.665 V, rfactor 1.2, cfactor 1.1) with those four ``.ic``, every run with
  ``mc`` high ended with "Transient op failed, timestep too small" at the initial timepoint, so
  ``ratio_mc1`` and ``fmax_ghz`` were never printed. In the crossings run of revision 43a8c53 the buffer
  and vtoi_ring decks, which place the prescaler on the ring's divider tap, stopped in the same way. On
  revision 777b609 the buffer deck ran through at ss_cold with its old start, while the prescaler deck
  still stopped.

Cause
-----

Twelve of the prescaler's sixteen internal nodes had no ``.ic``. They are dynamic nodes, defined at dc only
by leakage, which is least at −40 °C. With ``set ngdebug`` the divide-by-three run at 2.5 GHz reports
"non-convergence, node clk is nan" from the first Newton iterations. Dynamic gmin stepping then stalls at
a gmin of 2.28 pS, and true gmin stepping and source stepping (at 0.025% of the supply) fail too. The node
that ngspice names is only the first in the deck's order. The failure is numerical, since the same circuit
divides by three when it starts from ``uic``.

Fix
---

The prescaler and buffer decks (``decks/prescaler.sp``, ``decks/buffer.sp``) start every transient from
``uic`` with every dynamic node set by ``.ic``. The prescaler starts with clk low and both flops cleared.
Each of its nodes starts at the level of the node that an on device ties it to, and a node between two off
devices starts low. The prescaler deck also starts its sources at their own level, which halves the kick
that the first step still gives ``mc`` and clk (0.16 V on ``mc`` at tt, from the devices' own nodes,
which start at zero). In the buffer deck the ring starts with out low against its own stages as a kick,
the buffer's stages, latch and drivers at the levels that follow from it, and the ladder taps at their dc
values. The kick made the mc window search take the first step for ``mc``'s change when ``mc`` started
low, so the search now looks for the change after the ``out`` edge that it is timed from. The start is
described in TSPC 2/3 prescaler (Testbench).

.. list-table:: Before and after, schematic (``make deck``, revision 777b609 before and a0974b0 after, and ``make crossings`` at ss_cold)
   :header-rows: 1

   * - Deck
     - Corner
     - Before
     - After
   * - prescaler
     - tt, ss, ff
     - every figure
     - the same to every printed digit, but for power_mc1_5g_uw at ss (7.01556 and 7.01557 µW)
   * - prescaler
     - ss_cold
     - ratio_mc1 and fmax_ghz missing
     - ratio_mc0 2, ratio_mc1 3, fmax_ghz 17, mc_window_cycles 1.617
   * - buffer
     - tt
     - duty_p_pct 49.987, duty_n_pct 50.134, f_ghz 4.7314
     - 49.991, 50.135, 4.7308
   * - buffer
     - ss
     - duty_p_pct 50.004, duty_n_pct 49.717, f_ghz 5.0340, shift_rss_p_pct 0.560
     - 50.099, 49.632, 5.0267, 0.559
   * - buffer
     - ff
     - duty_p_pct 50.193, duty_n_pct 50.017, f_ghz 4.5168
     - 50.194, 50.018, 4.5167
   * - buffer
     - ss_cold
     - duty_p_pct 50.284, duty_n_pct 50.166, f_ghz 5.4565
     - 50.288, 50.168, 5.4541

The buffer's duty moves by up to 0.1 point at ss. The buffer deck holds both V-to-I inputs on vref, so the
V-to-I's power-up described below is the likely cause.

The vtoi_ring deck keeps its operating-point start
--------------------------------------------------

The same start in the vtoi_ring deck did not give the same figures. At tt its slope deviation at trim 16
read 24.44% against 27.09% from the operating point, with the counts at out's 4th to 16th rising edge as
before. Counted from 3 ns after power-up it read 26.07%, while the operating-point start read 27.09% with
the counts placed either way. A reading held at band 20, trim 16 and vlo (tt, 12 ns) shows the cause. As
the V-to-I powers up from zero, the gates of its vref-side input devices lift the ladder's vref tap by
1.6 mV. The tap's 2 pF then take it back with a time constant of about 20 ns (0.9 mV is left at 12 ns),
and the source nodes s1 and s2 follow it. The held input is built from vref in that deck, so the whole
tuning curve is read while its common mode drifts.

A ``uic`` start there needs the V-to-I's pair and mirror nodes near their dc values, which depend on the
corner and on the held voltage, so they have to come from the circuit itself (an operating point of the
V-to-I alone, or a first run whose end state starts the next). On revision a0974b0 the deck runs through
at ss_cold from its operating point. It misses the block's 25% window there with 91.1% at trim 16 (band 28,
slope 6.52 GHz/V at vlo against 3.41 GHz/V at vref), which is the V-to-I tail leaving saturation at vlo on
cold ss devices (``vtoi_tail_cold`` in ``signoff/pending``).

In the full crossings run (``make crossings`` with four runs at once, revision 78196c5) every deck ran
through at every crossing, the vtoi_ring deck from its operating point (verification report, Crossings).
