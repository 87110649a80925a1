V-to-I converter
================

The V-to-I converter (``spice/vtoi.sp``) turns the held voltage into the ring's starving bias. A
resistor-tailed NMOS pair compares vhold with vref, and the difference of its drain currents, scaled by the
trim code, is added to a centre current copied from the bias mirror. The sum drives two 16-fin rvt output
diodes, an NMOS on vn and a PMOS on vp, which the ring's 625-fin starving devices mirror at about 39 to 1.
At vhold = vref the output is the centre current alone, so the trim scales the gain without moving the
centre frequency of a band.

Ports
-----

======================  =========  ==================================================
Port                    Direction  Function
======================  =========  ==================================================
vhold                   input      held voltage from the sample-and-hold
vref                    input      reference tap of the ladder
trim0 ... trim4         input      gain scale, LSB first, 16 is mid-scale
ibias                   input      bias current from the bias mirror
en                      input      enable, high to run
vn                      output     NMOS starving gate of the ring
vp                      output     PMOS starving gate of the ring
vdd, vss                supply
======================  =========  ==================================================

Input copy
----------

ibias enters a 64-fin slvt PMOS diode (Nbias) with 150 mV of source degeneration (7.7 kOhm). Its copy
Ncentre (368 fins, 1.34 kOhm) gives the centre current into sum_n, about 107 uA at tt, half that of the
former full-scale block. With 64 fins or more each device's threshold spread is about 3 mV one sigma. The
degeneration was raised from 100 to 150 mV because the input diode's resistor was the V-to-I's largest
noise source at ss, and a larger resistor carries less current noise.

Resistor-tailed pair
--------------------

Nin1 (vhold) and Nin2 (vref) are 32-fin slvt NMOS at 40 nm, each with 8 kOhm from its source to a 32-fin
enable switch. No current source sits under the pair, so nothing leaves saturation at vlo at ss and
-40 °C. Each side's gain is gm/(1 + gm·Rtail). It falls as the current of the vhold side falls toward vlo,
where the ring is steepest, and rises toward vhi, where the ring compresses. Each drain has a 64-fin slvt
PMOS load diode at 80 nm, in moderate inversion, so that its noise through the trim legs stays low.

An undegenerated 32-fin rvt NMOS at 640 nm (Nexp1, Nexp2) sits beside each input with its drain on the same
load. Its current grows close to exponentially toward vhi and the long gate keeps it in weak inversion up
to vhi, which adds the expansion that the pair alone lacks there. The term is zero at vhold = vref. A
16-fin switch in each source stops the devices drawing current while the block is disabled.

Trim and sum
------------

Five PMOS legs at 80 nm mirror each load diode (8 to 128 fins against 64), so the bank passes trim/8 of
each side's drain current, twice that current at trim 16. The vhold side's legs feed sum_n and the vref
side's legs feed a 256-fin fold diode whose copy takes that current back out of sum_n.

sum_n is a 256-fin slvt NMOS diode at 80 nm. The long gate keeps the output conductance of its copies low,
so the chain needs no cascodes on nbias, whose former bias held them out of saturation at ss. A 512-fin copy
(Nsum_copy) feeds the 512-fin PMOS diode sum_p at twice the sum, through a 256-fin cascode whose gate is on
vref. The cascode draws no current from the tap and sets the copy's drain near the drain of sum_n, which
keeps vn and vp within 4% of each other at tt (``mismatch_pct``).

Outputs
-------

Nsink_p, a 256-fin copy of sum_n, sinks the vp diode (Nout_p, 16-fin pmos_rvt, 40 nm), and Nsource_n, a
256-fin copy of sum_p at half its current, sources the vn diode (Nout_n, 16-fin nmos_rvt, 40 nm). The diodes
are the ring's device type and length, so vn and vp follow vhold as they did with the 32-fin diodes at twice
the current. The sum devices stay in weak inversion, because at ss vp falls to about 120 mV at vhi and
leaves no room for a lower gm/ID in the sink. Noise is taken down instead by the doubled copy into sum_p,
the moderate-inversion loads and the larger input degeneration.

While en is low, 2-fin switches pull ibias, vp and sum_p to vdd and vn and sum_n to vss, and the pair's and
the expansion devices' source switches open.

Testbenches
-----------

``decks/vtoi.sp`` biases the block from the bias mirror and loads vn and vp with the product's ring
(``spice/ring.sp``, band 16), which rests at its balance point at dc. The block, the mirror and the ring have
supplies of their own. It prints the centre device's current (``i_center_ua``), the block's supply current
(``i_block_ua``), the output diode current at trims 0, 16 and 31 across the window, the gain at vref, the
n/p mismatch, the power, s1 and s2, each tail's current at vlo and vref with their ratio, vds against vdsat of
every device at vlo, vref and vhi at trim 16, the bandwidth into the ring's gates and the noise voltage on
vn and vp.

``decks/vtoi_ring.sp`` runs the chain of bias mirror, V-to-I and ring, with the ladder's vref tap, the
buffer's input inverter on ``out`` and the prescaler on ``div``. Every transient starts from ``uic`` with the
ring kicked and the ladder taps at their dc values, and the count starts 1.5 ns in, after the centre current
has settled. The band is chosen at vref and trim 16 as the calibration chooses it. At trims 8, 16 and 31 the
deck reads the frequency at 11 points of the window (vref ± 0.175·VDD) over 12 cycles and takes the local
slope from a parabola through each point and its neighbours. ``slope_deviation_t16_pct`` is the largest
departure of any point's slope from the slope at vref, and the block's window is ±25% at trim 16.

Results
-------

.. list-table:: ``decks/vtoi.sp``, revision 799ee14, schematic, trim 16, flicker from BSIM-CMG's default noise parameters
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss cold
   * - Centre device current (uA)
     - 111
     - 89.2
     - 149
     - 77.1
   * - Block supply current (uA)
     - 688
     - 566
     - 915
     - 450
   * - Power, block alone (mW)
     - 0.48
     - 0.38
     - 0.67
     - 0.30
   * - Gain at vref (uS)
     - 286
     - 211
     - 423
     - 172
   * - s1 at vlo (mV)
     - 61
     - 78
     - 54
     - 31
   * - vhold-side tail at vlo over vref
     - 0.40
     - 0.48
     - 0.35
     - 0.27
   * - Noise on vn at 1 MHz (nV/√Hz)
     - 15.9
     - 20.8
     - 12.1
     - 14.7

The vref side's tail holds its current (ratio 1.00) everywhere. The vhold side's falls toward vlo by design,
because the resistor tail sets the pair's compression there. With the bias mirror the block and mirror
draw 0.54 mW at tt. At ff with slow passives the deck printed no figures, because one of its ten analyses
failed, and the cause was not found.

The chain deck at tt chose band 20, as before, and gave slopes of 2.44, 2.81 and 2.56 GHz/V at vlo, vref and
vhi at trim 16, a worst departure of 13.4% against 27.2% for the former block (``decks/vtoi_ring.sp``,
revision 799ee14, schematic). ss, ff and the crossings were screened from the block's dc transfer through
each condition's measured frequency-against-current curve (11.9, 15.7 and 17.4% at tt, ss and ff), but the
chain deck itself was run at tt only.

vds against vdsat
-----------------

Each cell gives vds/vdsat in mV at vlo, vref and vhi, trim 16 (``decks/vtoi.sp``, revision 799ee14,
schematic, the ``saturation`` lines of its log). Legs that trim 16 switches off and the enable switches are
left out. A diode's vds is its own vgs, so a diode in weak inversion at 125 °C can read below BSIM-CMG's
vdssat (Nbias, Nload1 at ss) while it still carries its current.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss
     - ff
     - ss cold
   * - Nbias
     - 183/93, 183/93, 183/93
     - 122/125, 122/125, 122/125
     - 221/73, 221/73, 221/73
     - 214/75, 214/75, 214/75
   * - Ncentre
     - 354/93, 343/93, 327/93
     - 354/123, 341/123, 323/123
     - 361/73, 352/73, 335/73
     - 320/74, 312/74, 299/74
   * - Nin1
     - 467/80, 335/88, 192/96
     - 467/103, 339/110, 202/117
     - 473/65, 337/73, 185/80
     - 441/64, 320/73, 188/81
   * - Nin2
     - 335/88, 335/88, 335/88
     - 339/110, 339/110, 339/110
     - 337/73, 337/73, 337/73
     - 320/73, 320/73, 320/73
   * - Nload1
     - 172/92, 211/111, 254/139
     - 121/129, 164/152, 209/182
     - 207/70, 244/86, 285/113
     - 193/69, 230/86, 266/109
   * - Nload2
     - 211/111, 211/111, 211/111
     - 164/152, 164/152, 164/152
     - 244/86, 244/86, 244/86
     - 230/86, 230/86, 230/86
   * - Nexp1
     - 528/101, 488/138, 441/257
     - 544/137, 500/180, 451/286
     - 528/79, 491/116, 442/247
     - 472/79, 434/92, 396/198
   * - Nexp2
     - 488/138, 488/138, 488/138
     - 500/180, 500/180, 500/180
     - 491/116, 491/116, 491/116
     - 434/92, 434/92, 434/92
   * - Nplus4
     - 502/92, 490/111, 470/139
     - 496/129, 481/152, 461/182
     - 520/70, 509/86, 489/113
     - 443/69, 434/86, 419/109
   * - Nminus4
     - 537/111, 537/111, 537/111
     - 535/152, 535/152, 535/152
     - 550/86, 550/86, 550/86
     - 477/86, 477/86, 477/86
   * - Nfold
     - 161/80, 161/80, 161/80
     - 128/101, 128/101, 128/101
     - 183/65, 183/65, 183/65
     - 187/65, 187/65, 187/65
   * - Nfold_copy
     - 197/80, 208/80, 225/80
     - 168/101, 181/101, 198/101
     - 215/65, 224/65, 241/65
     - 222/65, 229/65, 242/65
   * - Nsum_n
     - 197/99, 208/104, 225/111
     - 168/125, 181/129, 198/137
     - 215/82, 224/86, 241/95
     - 222/83, 229/87, 242/94
   * - Nsum_copy
     - 152/99, 141/104, 125/111
     - 163/125, 150/129, 134/137
     - 152/82, 143/86, 125/95
     - 111/83, 103/87, 91/94
   * - Nsum_cascode
     - 340/88, 338/92, 335/99
     - 346/109, 343/113, 339/119
     - 341/74, 340/77, 337/85
     - 320/74, 319/77, 317/83
   * - Nsum_p
     - 208/109, 221/117, 240/129
     - 155/147, 171/156, 193/170
     - 242/85, 253/92, 272/104
     - 234/88, 243/93, 257/103
   * - Nsink_p
     - 225/99, 194/104, 144/111
     - 201/125, 164/129, 116/137
     - 252/82, 225/86, 172/95
     - 192/83, 170/87, 131/94
   * - Nout_p
     - 475/213, 506/237, 556/278
     - 464/281, 501/310, 549/349
     - 483/171, 510/193, 563/237
     - 473/176, 495/194, 534/225
   * - Nsource_n
     - 260/109, 237/117, 198/129
     - 227/147, 201/156, 166/170
     - 294/85, 271/92, 226/104
     - 225/88, 207/93, 178/103
   * - Nout_n
     - 440/154, 463/170, 502/198
     - 438/184, 464/200, 499/223
     - 441/135, 464/152, 509/188
     - 440/131, 458/144, 487/165

Three devices sit below vdsat at vhi at ss: Nsink_p (116 against 137 mV), Nsum_copy (134 against 137) and
Nsource_n (166 against 170), and Nsum_copy at ss cold (91 against 94). vp at vhi at ss is set by the ring's
starving devices, which need about 0.55 V of vsg there, so no sink on vp can reach BSIM-CMG's weak-inversion
vdssat at 125 °C. The n/p mismatch at ss stays at 1.9%. ``saturation_margin_min_mv`` still counts the trim
legs that are switched off, so it reads their zero vds, and the table above is read from the log instead.
