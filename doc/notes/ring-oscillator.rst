Ring oscillator
===============

Design
------

The ring (spice/ring.sp) is three inverting stages in a loop. Every stage is an inverter of 320 fins (rvt, l=40n) between an NMOS starving device gated by vn and a PMOS starving device gated by vp, each of 1250 fins (rvt, l=40n). The starving devices mirror the 32-fin output diodes of the v-to-i at a ratio of about 39, so they are wide enough to trim the stage delay rather than set it. Rise and fall are starved alike, and the duty cycle at out stays near 49%.

Every stage node carries an 84 fF fixed capacitor and a bank of five binary-weighted capacitors (12 fF to 192 fF). Each bank capacitor runs from the stage node to a plate, and a PMOS switch (slvt, 12 fins per 12 fF) ties the plate to vdd. The switch time constant of about 7.5 ps lets a closed bank add a little less than its full capacitance at the fast end, which keeps the largest band step under 6% with the wider unit (``ring-junction-bands.rst``). A low band bit closes the switch and adds the capacitor, so band code 31 is the fastest and the frequency rises with the code without any inversion of the bits. A resistor from every plate to vss (1 Mohm per 12 fF) gives an open plate a dc path and holds it near vss, where the switch cannot clamp its swing.

The three nodes are loaded alike. Node 1 is out and drives the output buffer. Nodes 2 and 3 each drive an inverter of the same size as the buffer's input (9 and 6 fins, l=20n). The one on node 2 is the div output, and the one on node 3 drives a dummy load of 1 fF.

The block contains 31 transistors, 15 resistors and 19 design capacitors besides the wire loads.

Ports
-----

======================  =========  ==============================================
Port                    Direction  Function
======================  =========  ==============================================
vn                      input      NMOS starving gate, from the v-to-i diode
vp                      input      PMOS starving gate, from the v-to-i diode
band0 ... band4         input      band code, LSB first, 31 is the fastest band
out                     output     ring node 1, to the output buffer
div                     output     buffered ring node 2, to the prescaler
vdd, vss                supply
======================  =========  ==============================================

The gates of the starving devices load vn with about 0.33 pF and vp with about 0.36 pF at the dc operating point at tt. With only the v-to-i diodes driving them (0.56 mS on vn and 0.45 mS on vp at tt), these nodes have poles near 270 MHz and 190 MHz. The ring also couples a ripple of 6 mV to 7 mV peak to peak into vn and vp when both are driven only by the diodes and 5 fF.

Results
-------

The figures below are from benches/ring.sp run by benches/deck.py at revision 0ceb9f3 (schematic, with junction areas and BSIM-CMG's default junction coefficients). The ring is biased through the bias block and the V-to-I at trim 16, with the held node on a ladder tap through the sampler's presets. The lowest figure is band 0 at vlo and the highest is band 31 at vhi. Steps are read at vref, and the overlap is the smallest of band n at vhi less band n+1 at vlo. Power is the ring supply alone at the band nearest 5 GHz.

===========================  ========  ========  ========
Figure                       tt        ss        ff
===========================  ========  ========  ========
ring_low_ghz                 2.446     1.592     3.923
ring_high_ghz                8.853     5.860     13.382
band 0 at vref (GHz)         2.671     1.692     4.417
band 31 at vref (GHz)        8.230     5.573     12.189
step_max_pct                 5.60      5.61      5.25
band_overlap_mhz             364       146       817
band nearest 5 GHz           20        29        5
frequency there (GHz)        4.916     5.003     4.967
slope at vref (GHz/V)        3.23      2.42      3.96
power_mw                     2.03      1.23      3.45
duty cycle at out (%)        49.3      50.0      48.8
===========================  ========  ========  ========

The frequency rises monotonically with the band code at every corner, and the steps grow toward the fast end.

The ends of the table under threshold mismatch (25 mV for one fin, scaled as one over the root of the fin count, on the bias, the V-to-I and the ring) are read by the reach bench over 16 seeds at trim 16 (schematic, reach bench of the CI run of revision 488f1d2).

=====================  ============  =========  ==========
End                    Worst (GHz)   Nominal    One sigma
=====================  ============  =========  ==========
band 0 at vlo, ff      4.300         3.922     6.79%
band 31 at vhi, ss     5.778         5.868     0.68%
=====================  ============  =========  ==========

Start-up
--------

The ring also starts without the initial condition. At band 19 at tt it crossed mid-rail for the fifth time within 2 ns and swung rail to rail from 4 ns on, both from the dc operating point and from a 100 ps ramp of its supply, in decks built from benches/ring.sp (schematic).

Band changes
------------

A band change settles within the first few cycles. A step from code 15 to 16, and one from 16 to 15, at tt left the frequency within 0.02% of its final value 2 ns after the step, in decks built from benches/ring.sp (schematic).

Caveats
-------

The table is placed lower than one that balances the nominal ends, because the spread under mismatch is about six times wider at ff (cold) than at ss (hot). At ss the overlap of adjacent bands is only 104 MHz, since the largest step (5.5%) takes most of the fine range there.
