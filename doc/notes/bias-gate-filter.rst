Bias mirror gate filter
=======================

An RC on the output mirror's gate was tried to cut the bias noise that reaches the ring. It put 1 MOhm from
the diode's gate to the output device's gate and 1 pF to ground (a 160 kHz pole), with a PMOS that shorted
the resistor for the first 50 to 95 ns after enable so that start-up stayed within the bias settle step.

Start-up was fine (settled within 1% in 21 ns at ff and 51 ns at ss), but the noise rose where it counts.
The resistor's own thermal noise, 128 nV/√Hz, reaches the output through the mirror's transconductance and
is filtered only above the pole. The loop leaves noise at the oscillator's input flat in its band, because
the ring integrates it and the loop's high-pass shape cancels that integration, so 1 MHz counts as much as
10 MHz.

.. list-table:: Output noise current into the V-to-I's input diode (``decks/bias.sp`` on the 8-fin mirror of revision 7216ff1, schematic before junction areas, flicker from the model's default parameters)
   :header-rows: 1

   * - Corner
     - 1 MHz, without
     - 1 MHz, with filter
     - 10 MHz, without
     - 10 MHz, with filter
   * - tt
     - 2.68 pA/√Hz
     - 6.55 pA/√Hz
     - 2.41 pA/√Hz
     - 1.90 pA/√Hz
   * - ss
     - 2.33 pA/√Hz
     - 4.05 pA/√Hz
     - 2.13 pA/√Hz
     - 1.63 pA/√Hz
   * - ff
     - 3.11 pA/√Hz
     - 11.1 pA/√Hz
     - 2.76 pA/√Hz
     - 2.32 pA/√Hz

Above the pole the output device's own noise is left, so the filter could remove at most the diode's share,
about half of the noise power. Making the resistor's noise small at 1 MHz needs C times the root of R about
sixteen times larger (for example 16 pF behind 1 MOhm). The filter was taken out, and the bias noise is left
to the mirror's own sizing (Bias mirror, Reference branch and Noise).
