Half-power ring on the product's V-to-I
=======================================

The half-power ring (625-fin starving devices, 160-fin inverters, 39 fF fixed load, 5.8 fF bank unit) was
paired with the product's V-to-I converter, changed only at its outputs. The output diodes (Nout_p, Nout_n)
went from 32 to 16 fins and their copies (Nsink_p, Nsource_n) from 512 to 256 fins, so each output branch
carries half the sum at its former current density. vn and vp keep their voltages at every vhold and trim,
and the ring runs at half its former current. The sum chain, the pair, the expansion devices and the trim
bank are unchanged (revision 4f0d852).

The copies stay at the gm/ID of their references. Their gate voltage is set by the sum devices, which work in
deep weak inversion, and halving the copies' gm/ID would need the sum devices several times narrower. That
spends the sum's headroom at vhi and trim 31 at ss, which is already used up, so it was not tried.

Tuning curve
------------

The curve of the chain keeps the product's shape. At trim 16 the local slopes at vlo, vref and vhi and the
worst departure from the slope at vref are given below (``python3 -m measure.deck decks/vtoi_ring.sp
--corner C``, schematic, revision 4f0d852 against the product at revision aad419c).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, f at vref (GHz), 4f0d852
     - Band, f at vref (GHz), aad419c
     - Slopes (GHz/V), 4f0d852
     - Slopes (GHz/V), aad419c
     - Worst departure (%), 4f0d852
     - Worst departure (%), aad419c
   * - tt
     - 20, 5.087
     - 20, 4.928
     - 4.20, 3.31, 2.60
     - 4.08, 3.21, 2.53
     - 27.1
     - 27.1
   * - ss
     - 28, 4.938
     - 29, 5.045
     - 2.77, 2.33, 1.70
     - 2.81, 2.36, 1.72
     - 27.0
     - 27.2
   * - ff
     - 4, 5.002
     - 5, 4.968
     - 5.50, 4.08, 2.83
     - 5.47, 4.05, 2.82
     - 35.0
     - 34.9

The slopes at trims 8 and 31 depart from the slope at vref by 14.6 and 167% at tt, 9.4 and 100% at ss, and
19.6 and 191% at ff, within 1% of the product's figures.

Blocks bench
------------

``signoff sim signoff/sigwren.toml blocks --corner C`` on revision 4f0d852 (schematic, loop rows from the
model on schematic measurements) gave the figures below. Every specification row the bench prints is met at
tt and ff. At ss the peaking rows at the drift taps and at vlo and vhi fail, and every other row is met. The
noise view runs at ss only. The product's figures come from its CI run of revision 8ec26f2, and its trims at
ss from the blocks bench on the same circuits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Product (tt, ss, ff)
   * - Lowest ring frequency (GHz)
     - at most 4.6
     - 2.524
     - 1.635
     - 4.045
     - 2.435, 1.580, 3.916
   * - Highest ring frequency (GHz)
     - at least 5.4
     - 9.129
     - 6.061
     - 13.86
     - 8.891, 5.882, 13.57
   * - Smallest band overlap (MHz)
     - at least 0
     - 376.3
     - 151.9
     - 844.6
     - 363.6, 147.6, 816.7
   * - Closed-loop bandwidth (MHz)
     - 8 to 25
     - 14.99 to 16.79
     - 15.40 to 16.37
     - 16.39 to 17.71
     - 14.90 to 16.58, 12.71 to 13.29, 15.89 to 16.63
   * - Closed-loop peaking (dB)
     - at most 2
     - 0.349
     - 1.051
     - 0.019
     - 0.286, 0.384, 0
   * - Lock time (us)
     - at most 2
     - 1.786
     - 1.786
     - 1.786
     - 1.786 at each
   * - Bandwidth at the drift taps (MHz)
     - 8 to 25
     - 14.42 to 17.05
     - 13.60 to 21.00
     - 13.31 to 18.58
     - 14.44 to 16.92, 11.27 to 13.61, 13.21 to 17.61
   * - Peaking at the drift taps (dB)
     - at most 2
     - 0.548
     - 2.982 (missed)
     - 0.018
     - 0.521, 0.520, 0.0002
   * - Bandwidth at vlo and vhi (MHz)
     - 8 to 25
     - 13.78 to 17.45
     - 9.787 to 24.27
     - 10.02 to 17.04
     - 13.94 to 17.31, 9.296 to 14.23, 9.882 to 16.45
   * - Peaking at vlo and vhi (dB)
     - at most 2
     - 0.804
     - 5.206 (missed)
     - 0
     - 0.770, 0.812, 0
   * - Integrated jitter (ps)
     - at most 5, goal 2.5
     -
     - 2.496
     -
     - 2.825 at ss
   * - Band, trims for N = 15, 16, 17
     -
     - 20, 14, 14, 16
     - 28, 25, 28, 28
     - 4, 11, 12, 11
     - ss: 29, 18, 18, 20

The jitter at ss is 2.50 ps (ring 0.79, V-to-I 1.58, bias 1.18, vref 0.44, filter 0.58, sampler 1.08, edges
0.12 and buffer 0.03 ps), against 2.83 ps for the product (sign-off run of revision 8ec26f2).

Cause of the ss failure
-----------------------

The trim codes at ss are 25, 28 and 28 for N = 15, 16 and 17, against 18, 18 and 20 on the product, and the
lower drift tap then peaks at 2.98 dB with a loop gain of 5.09 GHz/V at N = 16. The curve itself is not the
cause, since its slopes at ss are within 1.5% of the product's. The cause is the band that the search takes
at ss. The half-power ring's bands fall differently, and at ss band 28 sits at 4.938 GHz at vref, below the
5 GHz target, where the product's band 29 sits at 5.045 GHz, above it. The gain trim measures the side of
the window toward the target, so on the half-power ring it counts toward vhi, where the ring compresses
(1.70 GHz/V at trim 16), and scales the gain up to a code near the top of the trim range. At that code the
lower tap lies on the steep part of the curve. The resistor-tailed V-to-I of the earlier trial failed the same
rows with the same codes, so the codes follow the band placement and the trim rule, not the V-to-I's shape.

One attempt within the V-to-I was run as a test of this cause. With the centre current raised by about 14%
(Ncentre 808 fins on 447 Ohm, a copy of revision 476a8ae, blocks bench at ss), N = 15, 16 and 17 took bands
27, 28 and 29 with trims 24, 22 and 31. The lower tap at N = 16 fell to 0.49 dB, but N = 17 reached the
end code and peaked 2.26 dB, vlo and vhi peaked 4.06 dB with 6.82 MHz, and the jitter rose to 2.66 ps, so
the change was not kept. The codes move with the placement of the bands against the target, and no centre
current places all three ratios well.

No mend was found within the V-to-I. A steeper vhi side would need larger expansion devices and change the
curve shape at every corner, and a shifted centre current only moves the band placement, which the
crossings of supply and temperature move again. The mend lies in the gain trim, which should take its
counts at the drift taps on both sides with no fitted factor (``trim_at_taps`` in ``signoff/pending``).

Power
-----

The V-to-I alone draws 0.752, 0.594 and 1.05 mW at tt, ss and ff, and the bias mirror 0.053 mW at tt
(``decks/vtoi.sp``, revision 4f0d852, schematic). The centre current (50.3 uA in the replica at tt) and the
gain at vref (151 uS) are those of the four-replica outputs.

The loop bench at tt (``signoff sim signoff/sigwren.toml loop --corner tt``, revision 4f0d852, schematic,
transistor hold run) gave 2.02 mW locked and 2.23 mW with the routed logic, against the goal of 2.5 mW and
3.32 and 3.53 mW for the product (CI run of revision 8ec26f2). The loop locked at band 20 and trim 14, the
reference spur was -59.6 dBc and the model agreed with the step run within 5.6%. The loop bench was not run at
ss or ff.

The trial was not kept. Its commits are in the history as revisions 4f0d852 to ef1ed4b, and the product's
ring and V-to-I are unchanged. It stands as the second of three recorded attempts at the power goal
(``ring_half_power`` in ``signoff/pending``).
