Ring oscillator
===============

The ring (``spice/ring.sp``) is three inverting stages in a loop. Every stage is starved on both rails from
the V-to-I converter's output diodes and loads its output with a fixed capacitor and a switched bank. The
starving current tunes the frequency within a band, and the 5-bit band code selects the band. Rise and fall
are starved alike, so the duty cycle at ``out`` stays near 50%.

Ports
-----

======================  =========  ==============================================
Port                    Direction  Function
======================  =========  ==============================================
vn                      input      NMOS starving gate, from the V-to-I's vn diode
vp                      input      PMOS starving gate, from the V-to-I's vp diode
band0 ... band4         input      band code, LSB first, 31 is the fastest band
out                     output     stage node 1, to the output buffer
div                     output     stage node 2 through a tap inverter, to the prescaler
vdd, vss                supply
======================  =========  ==============================================

The block contains 31 transistors, 15 resistors and 19 design capacitors besides the wire loads.

Stage
-----

Each stage is an rvt inverter of 320 fins at 40 nm between an NMOS starving device gated by vn and a PMOS
starving device gated by vp, both rvt, 1250 fins and 40 nm. The starving devices are about 39 times the
V-to-I's 32-fin output diodes and about four times the inverter. At that width they trim the stage delay
rather than set it, which holds the tuning sensitivity (df/f)/(dI/I) low enough for the fine range (Ring
starving devices too narrow).

The starving gates load vn with about 0.33 pF and vp with about 0.36 pF at the tt operating point (first
cut, revision cf2546a, before junction areas).

Band bank
---------

Every stage node carries an 84 fF fixed capacitor and five binary-weighted capacitors of 12, 24, 48, 96 and
192 fF. Each bank capacitor runs from the stage node to a plate, and a PMOS switch (slvt, 20 nm, 12 fins per
12 fF) ties the plate to vdd. A low band bit closes the switch and adds the capacitor, so code 31 is the
fastest band and the frequency rises with the code without any inversion of the bits.

A resistor from every plate to vss (1 MOhm per 12 fF) gives an open plate a dc path and holds it near vss,
where its switch cannot clamp the plate's swing. An open plate settles in about 12 ns after a band change
(Floating band capacitor plates).

The switches are slow on purpose. Their time constant of about 7.5 ps lets a closed bank add a little less
than its full capacitance when the ring runs fast, so the steps at the fast end shrink while they still grow
steadily toward it, and an open plate loads the stage less. With 12 instead of 15 switch fins per unit the
largest step at ss fell from 5.5% to 4.9% for nearly the same unit (11 fF against 11.25 fF, scratch runs of
the ring deck's tuning chain between revisions 791b9b3 and b8215e8, schematic), and that headroom was spent
on the 12 fF unit. Much smaller switches load the stage only partly and waste the codes at the fast end (Band
switches too small).

Band placement
--------------

The table is placed for these conditions, with junction capacitance on every device:

- the specification's ``ring_low`` and ``ring_high`` at every corner, with adjacent bands overlapping
- ``reach_band0_vlo`` and ``reach_band31_vhi`` on the worst of 16 mismatch seeds (band 0 at vlo at ff, band
  31 at vhi at ss)
- every step between adjacent bands under 6%, so that the band search always ends inside the fine range

Every band shares the V-to-I's centre current, so threshold mismatch in the bias mirror and the V-to-I
moves the whole table at once. The spread is about ten times wider at ff (cold) than at ss (hot), 6.79%
against 0.68% one sigma (reach bench, revision 488f1d2, schematic), so the ff end binds. The 84 fF fixed
load therefore places the table lower than a placement that balances the nominal ends, and the 12 fF unit is
the widest whose largest step stays under 6% at ss (Band table out of reach under mismatch).

Loads and taps
--------------

The three stage nodes are loaded alike. Node 1 is ``out`` and drives the output buffer's input inverter.
Nodes 2 and 3 each drive an rvt inverter of the same size (9 NMOS and 6 PMOS fins, 20 nm). The one on node 2
is the ``div`` output, and the one on node 3 drives a 1 fF dummy load that stands in for the prescaler. A
change to the buffer's input stage must be copied into both taps (Output buffer, Input stage).

Testbench
---------

``decks/ring.sp`` (``make deck DECK=ring CORNER=tt``) biases the ring through the bias mirror and the V-to-I
at trim 16, with the held node on a ladder tap (vref, vlo or vhi) through the sampler's presets. ``out``
carries the buffer's input inverter and ``div`` 1 fF. The ring has a supply of its own, so its power leaves
out the bias and the loads. Every run starts with ``uic`` from a power-up state (supplies at their value,
ladder taps and held node at their dc values, ``out`` low) and reads the frequency over 8 cycles after 6
cycles of start-up, at a step of at most 1 ps (Ring bench start-up). The lowest figure is band 0 at vlo and
the highest is band 31 at vhi. Steps are read at vref, and the overlap is the smallest of band n at vhi less
band n+1 at vlo.

Results
-------

.. list-table:: Band table rows (blocks bench of the sign-off run of revision c314188, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``ring_low`` (GHz)
     - 2.435
     - 1.58
     - 3.916
   * - ``ring_high`` (GHz)
     - 8.891
     - 5.882
     - 13.57
   * - ``band_overlap`` (MHz)
     - 363.6
     - 147.6
     - 816.7
   * - Largest step between adjacent bands (%)
     - 5.4
     - 5.9
     - 4.7

.. list-table:: Other figures of the ring deck (``decks/ring.sp``, revision 0ceb9f3, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band 0 at vref (GHz)
     - 2.671
     - 1.692
     - 4.417
   * - Band 31 at vref (GHz)
     - 8.230
     - 5.573
     - 12.189
   * - Band nearest 5 GHz at vref
     - 20
     - 29
     - 5
   * - Frequency there (GHz)
     - 4.916
     - 5.003
     - 4.967
   * - Ring power at that band (mW)
     - 2.03
     - 1.23
     - 3.45
   * - Duty cycle at ``out`` (%)
     - 49.3
     - 50.0
     - 48.8

The frequency rises monotonically with the band code at every corner, and the steps grow toward the fast
end. The local slope of the chosen band is given in V-to-I converter (Results).

The ends of the table under threshold mismatch (25 mV for one fin, scaled as one over the root of the fin
count, on every device of the bias mirror, the V-to-I and the ring, seeds 101 to 116 at trim 16) are read
by the reach bench (``benches/reach_bench.py``, schematic).

.. list-table:: Table ends under mismatch (worst seed from the sign-off run of revision c314188, nominal and sigma from the reach bench of revision 488f1d2)
   :header-rows: 1

   * - End
     - Worst seed (GHz)
     - Nominal (GHz)
     - One sigma
   * - Band 0 at vlo, ff
     - 4.300
     - 3.922
     - 6.79%
   * - Band 31 at vhi, ss
     - 5.778
     - 5.868
     - 0.68%

Start-up and band changes
-------------------------

The ring starts without an initial condition. At band 19 at tt it crossed mid-rail for the fifth time
within 2 ns and swung rail to rail from 4 ns on, both from the dc operating point and from a 100 ps ramp of
its supply. A band step from code 15 to 16, and one from 16 to 15, at tt left the frequency within 0.02% of
its final value 2 ns after the step. Both were scratch decks built from the ring deck of the first cut
(revision cf2546a, schematic, before junction areas).
