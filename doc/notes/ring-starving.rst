Ring starving devices too narrow
================================

The first sizing used starving devices of 40 to 200 fins. The 8-fin v-to-i diode carries 50 uA at a gate voltage of about 0.46 V, so every fin of the mirror adds only about 6 uA, and such devices set most of the stage delay. With a 96-fin inverter and 200-fin starving devices the tuning sensitivity (df/f)/(dI/I) was 0.40, well above the 0.24 that a 7% fine range over a 30% current change needs. The starving devices were widened to about four times the inverter, 1250 fins under a 320-fin inverter, which gives 0.23 at tt. The fault was seen in a scratch deck of the ring at tt, and the final sensitivity is from benches/ring.sp at tt (schematic).
