Bias mirror
===========

The bias mirror (``spice/bias.sp``) sets the one current from which the V-to-I converter builds the ring's
centre current, so it sets every band of the ring. A resistor and an NMOS diode set the current of a reference
branch, and a 4:1 NMOS mirror sinks a quarter of it from the V-to-I's input diode on ``ibias``.

Ports
-----

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
en        input      enable, high to run
ibias     output     bias current, sunk from the V-to-I's input diode
vdd, vss  supply
========  =========  ==================================================

Reference branch
----------------

While ``en`` is high, a 16-fin rvt PMOS switch connects a 4.1 kOhm resistor from vdd to the gate of a
1024-fin rvt NMOS diode at 640 nm. The branch current is (VDD − vgs − switch drop)/R. The diode's vgs is 323,
348 and 362 mV at ss, tt and ff and the switch drops 36 to 50 mV, so the resistor takes only 44 to 46% of the
supply and the branch runs 59, 76 and 103 uA (Results). The diode's threshold therefore moves the current over
corners about as much as the resistor's spread does. The branch runs at four times the output current, so its
own noise reaches the output divided by four in power.

Output mirror
-------------

The output device is a 256-fin rvt NMOS at 640 nm, a quarter of the diode, so the two run at equal current
density. A 2-fin switch holds the shared gate low while the block is disabled.

Both devices are sized for matching, because the ring's whole band table follows this current. The 256 fins
hold the output device's threshold spread to about 1.6 mV one sigma, and the 640 nm gate lowers gm/id to
about 16/V. The mirror's share of the band table's spread at ff is then about 1.3% one sigma (reach bench
with mismatch on the bias alone, revision 543f298, schematic), against 4.5% with a 64-fin output device at
160 nm (Band table out of reach under mismatch).

Noise
-----

The V-to-I passes the bias current's relative noise on to the centre current unchanged, and the loop leaves
noise at the ring's input flat up to its bandwidth, so the mirror's output noise from 1 MHz to beyond 10 MHz
counts. Between the noise view runs of revisions a17519d and c314188, which bracket the reference branch at
four times the output current and the larger mirror, the mirror's flicker at 1 MHz fell from 1210 to
20 Hz²/Hz of ring frequency (model estimate at ss). An RC filter on the output device's gate was tried and
removed, because the resistor's own thermal noise raised the output noise at 1 MHz (Bias mirror gate
filter).

Testbench
---------

``decks/bias.sp`` raises ``en`` through a kit inverter at 2 ns and loads ``ibias`` with the V-to-I converter
itself, at mid trim with vhold on the vref tap of the ladder. It reads the settled output current through a
0 V source, the reference branch's current, the diode's vgs and the resistor's drop, the time to settle within
1%, and the output noise current at 10 kHz, 1 MHz and 10 MHz with ``en`` held high.

Results
-------

.. list-table:: ``decks/bias.sp`` by ``make deck DECK=bias``, revision 9fb64d5, schematic, flicker from BSIM-CMG's default noise parameters
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Output current (uA)
     - 19.3
     - 15.2
     - 26.0
   * - Reference branch (uA)
     - 76.1
     - 59.3
     - 102.8
   * - Diode vgs (mV)
     - 348
     - 323
     - 362
   * - Resistor drop (mV)
     - 312
     - 292
     - 337
   * - Settled within 1% after enable (ns)
     - 1.58
     - 1.69
     - 1.38
   * - Output noise at 1 MHz (pA/√Hz)
     - 2.28
     - 2.11
     - 2.53

In the noise view at the lock point of N = 16 the bias mirror contributes 1.44, 1.69 and 1.44 ps of the
integrated jitter at tt, ss and ff (model estimate on schematic measurements, ss from the sign-off run of
revision c314188, tt and ff from the blocks bench by hand at revision 0ceb9f3).
