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

Each stage is an rvt inverter of 160 fins at 40 nm between an NMOS starving device gated by vn and a PMOS
starving device gated by vp, both rvt, 625 fins and 40 nm. The starving devices are four times the inverter.
At that width they trim the stage delay rather than set it, which holds the tuning sensitivity (df/f)/(dI/I)
low enough for the fine range (Ring starving devices too narrow). The widths are half those of the first cut,
so the ring draws about 1.0 mW at tt near 5 GHz. Its own noise is a small share of the jitter, so halving its
power costs little there.

The starving devices mirror the V-to-I's output diodes, so at the first cut's vn and vp the half-width ring
draws half the first cut's current. The figures below were taken with the V-to-I's 32-fin output diodes,
which hold vn and vp where they were for the first cut, as 16-fin diodes under halved output copies will.
The first cut's gates loaded vn with about 0.33 pF and vp with about 0.36 pF at the tt operating point
(revision cf2546a, before junction areas). The half-width gates load about half that, which was not
measured.

Band bank
---------

Every stage node carries a 39 fF fixed capacitor and five binary-weighted capacitors of 5.8, 11.6, 23.2, 46.4
and 92.8 fF. Each bank capacitor runs from the stage node to a plate, and a PMOS switch (slvt, 20 nm, 6, 12,
24, 48 and 96 fins) ties the plate to vdd. A low band bit closes the switch and adds the capacitor, so code 31
is the fastest band and the frequency rises with the code without any inversion of the bits.

A resistor from every plate to vss (2 MOhm for the 5.8 fF unit, scaled inversely to the capacitor) gives an
open plate a dc path and holds it near vss, where its switch cannot clamp the plate's swing. An open plate
settles in about 12 ns after a band change (Floating band capacitor plates).

The switches are slow on purpose. Their time constant of about 7.5 ps lets a closed bank add a little less
than its full capacitance when the ring runs fast, so the steps at the fast end shrink while they still grow
steadily toward it, and an open plate loads the stage less. With 12 instead of 15 switch fins per unit the
largest step at ss fell from 5.5% to 4.9% for nearly the same unit (scratch runs of the ring deck's tuning
chain between revisions 791b9b3 and b8215e8, schematic), and that headroom was spent on a wider unit. Much
smaller switches load the stage only partly and waste the codes at the fast end (Band switches too small).

Band placement
--------------

The table is placed for these conditions, with junction capacitance on every device:

- the specification's ``ring_low`` and ``ring_high`` at every corner, with adjacent bands overlapping
- ``reach_band0_vlo`` and ``reach_band31_vhi`` on the worst of 16 mismatch seeds (band 0 at vlo at ff, band
  31 at vhi at ss)
- band 31 at vhi at ss at or over 5.4 GHz with every junction area and perimeter doubled
- every step between adjacent bands under 6% at every corner, so that the band search always ends inside the
  fine range

The top of the table depends on the junction estimate far more than its bottom, because the device and plate
junctions are the largest share of the stage load when every switch is open. With the areas and perimeters
doubled, band 31 at vhi at ss falls by about 7.5%, while band 0 at ff moves under 2%. The 39 fF fixed load
sets the top for that case, and the 5.8 fF unit keeps the largest step, which falls between bands 27 and 28 at
ss, under 6% (Fastest band with the junction estimate doubled).

Every band shares the V-to-I's centre current, so threshold mismatch in the bias mirror and the V-to-I
moves the whole table at once. The spread is about ten times wider at ff (cold) than at ss (hot), so the ff
end of the table binds under mismatch and the ss end binds on the junction estimate (Band table out of reach
under mismatch).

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
band n+1 at vlo. A line ``.param junction_scale=2`` after the deck's title doubles every junction area and
perimeter for a run by hand, because the last ``.param`` of a deck wins.

Results
-------

.. list-table:: Band table and power (ring deck, ``make deck DECK=ring``, revision 0a14c5e, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``ring_low``, band 0 at vlo (GHz)
     - 2.530
     - 1.648
     - 4.049
   * - ``ring_high``, band 31 at vhi (GHz)
     - 9.073
     - 6.041
     - 13.69
   * - ``band_overlap`` (MHz)
     - 378.4
     - 152.3
     - 846.9
   * - Largest step between adjacent bands (%)
     - 5.61
     - 5.71
     - 4.75
   * - Band 0 at vref (GHz)
     - 2.778
     - 1.752
     - 4.559
   * - Band 31 at vref (GHz)
     - 8.417
     - 5.751
     - 12.47
   * - Band nearest 5 GHz at vref
     - 20
     - 28
     - 4
   * - Frequency there (GHz)
     - 5.076
     - 4.908
     - 5.000
   * - Ring power at that band (mW)
     - 1.017
     - 0.624
     - 1.730
   * - Duty cycle at ``out`` (%)
     - 49.2
     - 49.8
     - 48.8

The frequency rises monotonically with the band code at every corner, and the steps grow toward the fast
end. The ring's power is read from its own supply, so it leaves out the bias, the V-to-I and the loads. The
local slope of the chosen band is given in V-to-I converter (Results). These figures are from the ring deck,
and the sign-off's ``ring_low``, ``ring_high`` and ``band_overlap`` rows come from the blocks bench, which
was not run on this table.

The ends of the table under threshold mismatch (25 mV for one fin, scaled as one over the root of the fin
count, on every device of the bias mirror, the V-to-I and the ring, seeds 101 to 116 at trim 16) are read
by the reach bench (``benches/reach_bench.py``, schematic).

.. list-table:: Table ends under mismatch (``signoff sim signoff/sigwren.toml reach --corner X``, revision 0a14c5e, schematic)
   :header-rows: 1

   * - End
     - Worst seed (GHz)
     - Nominal (GHz)
     - One sigma
     - Limit (GHz)
   * - Band 0 at vlo, ff
     - 4.443
     - 4.048
     - 6.81%
     - at most 4.6875
   * - Band 31 at vhi, ss
     - 5.947
     - 6.047
     - 0.71%
     - at least 5.3125

With every junction area and perimeter doubled (junction_scale 2 in a copy of the tree, as ``make junctions``
runs it, Junction report) the ends move as below. Band 31 at vhi at ss falls 7.6% and band 0 at vlo at ff
1.7%, so every end still holds its limit.

.. list-table:: Table ends with the junction estimate doubled (reach bench, revision 0a14c5e, schematic)
   :header-rows: 1

   * - Figure
     - 1x
     - 2x
     - Limit
   * - Band 31 at vhi, ss, nominal (GHz)
     - 6.047
     - 5.586
     - at least 5.4
   * - Band 31 at vhi, ss, worst of 16 seeds (GHz)
     - 5.947
     - 5.493
     - at least 5.3125
   * - Band 0 at vlo, ff, nominal (GHz)
     - 4.048
     - 3.978
     - at most 4.6
   * - Band 0 at vlo, ff, worst of 16 seeds (GHz)
     - 4.443
     - 4.363
     - at most 4.6875

Start-up and band changes
-------------------------

The ring starts without an initial condition. At band 19 at tt it crossed mid-rail for the fifth time
within 2 ns and swung rail to rail from 4 ns on, both from the dc operating point and from a 100 ps ramp of
its supply. A band step from code 15 to 16, and one from 16 to 15, at tt left the frequency within 0.02% of
its final value 2 ns after the step. Both were scratch decks built from the ring deck of the first cut
(revision cf2546a, schematic, before junction areas).
