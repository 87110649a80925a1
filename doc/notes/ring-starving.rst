Ring starving devices too narrow
================================

The first sizing used starving devices of 40 to 200 fins. The V-to-I's 8-fin output diode of that time
carried 50 uA at a gate voltage of about 0.46 V, so every fin of the mirror added only about 6 uA, and such
devices set most of the stage delay. With a 96-fin inverter and 200-fin starving devices the tuning
sensitivity (df/f)/(dI/I) was 0.40 at tt, well above the 0.24 that a 7% fine range over a 30% current change
needs (scratch deck of the ring, schematic).

The starving devices were widened to about four times the inverter, 1250 fins under a 320-fin inverter,
which gave 0.23 at tt (ring deck, revision cf2546a, schematic before junction areas). The half-power ring
keeps the ratio with 625 fins under a 160-fin inverter. The sizing is in ``spice/ring.sp`` and Ring
oscillator (Stage).
