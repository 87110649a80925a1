Ring oscillator
===============

Design
------

The ring (spice/ring.sp) is three inverting stages in a loop. Every stage is an inverter of 320 fins (rvt, l=40n) between an NMOS starving device gated by vn and a PMOS starving device gated by vp, each of 1250 fins (rvt, l=40n). The starving devices mirror the 8-fin diodes of the v-to-i at a ratio of 156, so they are wide enough to trim the stage delay rather than set it. Rise and fall are starved alike, and the duty cycle at out stays near 49%.

Every stage node carries a 96 fF fixed capacitor and a bank of five binary-weighted capacitors (10 fF to 160 fF). Each bank capacitor runs from the stage node to a plate, and a PMOS switch (slvt, 15 fins per 10 fF) ties the plate to vdd. A low band bit closes the switch and adds the capacitor, so band code 31 is the fastest and the frequency rises with the code without any inversion of the bits. A resistor from every plate to vss (1 Mohm per 10 fF) gives an open plate a dc path and holds it near vss, where the switch cannot clamp its swing.

The three nodes are loaded alike. Node 1 is out and drives the output buffer. Nodes 2 and 3 each drive an inverter of the same size (2 fins, l=20n). The one on node 2 is the div output, and the one on node 3 drives a dummy load of 1 fF.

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

The figures below are from the first version of benches/ring.sp (schematic), which drove vn and vp from ideal 50 uA sources into diodes of the v-to-i size, loads out with the buffer input inverter and 1 fF, and loads div with 1 fF. The ring is started by an initial condition of 0 V on out. Frequency is measured over 8 cycles after 4 cycles of start-up with a time step of at most 1.5 ps. The bench now biases the ring through the bias block and the V-to-I (``ring-bench-startup.rst``), and its figures are in the datasheet. Sensitivity is (df/f)/(dI/I) between 0.7 and 1.3 times the center current at the band nearest 5 GHz. Power is the ring supply alone at that band.

===========================  ========  ========  ========
Figure                       tt        ss        ff
===========================  ========  ========  ========
slowest band (GHz)           2.921     1.906     4.396
fastest band (GHz)           8.207     5.695     11.385
lowest with 0.7 I (GHz)      2.666     1.793     3.734
highest with 1.3 I (GHz)     8.617     5.897     12.309
largest band step (%)        5.06      5.46      4.44
smallest overlap (MHz)       347       143       958
band nearest 5 GHz           19        29        6
frequency there (GHz)        4.914     5.122     5.014
with 0.7 I (GHz)             4.487     4.823     4.261
with 1.3 I (GHz)             5.167     5.308     5.440
sensitivity                  0.231     0.158     0.392
power (mW)                   1.98      1.24      3.09
out minimum (V)              -0.001    0.000     -0.001
out maximum (V)              0.690     0.652     0.728
duty cycle at out (%)        49.0      49.3      48.8
===========================  ========  ========  ========

The frequency rises monotonically with the band code at every corner.

Start-up
--------

The ring also starts without the initial condition. At band 19 at tt it crossed mid-rail for the fifth time within 2 ns and swung rail to rail from 4 ns on, both from the dc operating point and from a 100 ps ramp of its supply, in decks built from benches/ring.sp (schematic).

Band changes
------------

A band change settles within the first few cycles. A step from code 15 to 16, and one from 16 to 15, at tt left the frequency within 0.02% of its final value 2 ns after the step, in decks built from benches/ring.sp (schematic).

Caveats
-------

The tuning sensitivity varies from 0.16 at ss to 0.39 at ff, so the loop gain spans a factor of 2.5 across corners before the gain trim. At ss the fine range is about 4.7% each way, so the overlap of adjacent bands there is only 143 MHz.
