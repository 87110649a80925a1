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

Five PMOS legs at 80 nm mirror each load diode (10 to 160 fins against 64), so each code passes 10/64 of
each side's drain current, 2.5 times that current at trim 16. The vhold side's legs feed sum_n and the vref
side's legs feed a 256-fin fold diode whose copy takes that current back out of sum_n. The block's gain is
therefore proportional to the code, as the calibration's trim law assumes.

The step is 10 fins rather than 8 because the calibration at ss asked for more than code 31 with N = 17
(trim 31 with ``cal_fail`` on a healthy loop). The gain at vref and trim 16 is 1.25 times that of the 8-fin
bank at every corner, so every calibrated code falls by about a fifth and the curve at a calibrated code is
the curve that the 8-fin bank gave at 1.25 times that code. The price is the slope window at trim 16, which
now describes a 25% larger swing (Results, and V-to-I local slope window).

sum_n is a 256-fin slvt NMOS diode at 80 nm. The long gate keeps the output conductance of its copies low,
so the chain needs no cascodes on nbias, whose former bias held them out of saturation at ss. A 512-fin copy
(Nsum_copy) feeds the 512-fin PMOS diode sum_p at twice the sum, through a 256-fin cascode whose gate is on
vref. The cascode draws no current from the tap and sets the copy's drain near the drain of Nsink_p, so the
n side loses about the same share of its current at vhi as the p side (Outputs).

Outputs
-------

Nsink_p, a 256-fin copy of sum_n, sinks the vp diode (Nout_p, 16-fin pmos_rvt, 40 nm), and Nsource_n, a
256-fin copy of sum_p at half its current, sources the vn diode (Nout_n, 16-fin nmos_rvt, 40 nm). The diodes
are the ring's device type and length, so vn and vp follow vhold as they did with the 32-fin diodes at twice
the current. The sum devices stay in weak inversion, because at ss vp falls to about 110 mV at vhi and
leaves no room for a lower gm/ID in the sink. Noise is taken down instead by the doubled copy into sum_p,
the moderate-inversion loads and the larger input degeneration.

At vhi at ss the ring's 625-fin starving PMOS needs about 0.56 V of vsg for its current, so vp sits near
106 mV, under the sink's weak-inversion vdsat at 125 °C (138 mV), and the vp diode carries about a tenth
less than sum_n there (122 against 136 uA at trim 16, block operating point). The n side is left to lose
about as much (123 uA), through Nsum_copy and Nsource_n, so that the
ring's pull-up and pull-down currents stay matched. With those two saturated (sum_p at 1024 fins and
Nsource_n at 512), ``mismatch_pct`` rose from 2.3 to 5.2% at ss and from 3.0 to 7.4% at ss with fast
passives (``decks/vtoi.sp``, revision 7a73074 with that change, schematic), so they were kept as they are.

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
vn and vp. ``saturation_margin_min_mv`` is the smallest vds - vdsat over the devices that conduct at trim 16.
Whether a trim leg conducts is taken from its bit of the code, because a leg switched off still leaks a few
hundred nA through its switch. The disabled operating point runs with a 1 TOhm shunt on every node, because
the ring's stage nodes float while both starving devices are off (V-to-I deck with the block disabled).

``decks/vtoi_ring.sp`` runs the chain of bias mirror, V-to-I and ring, with the ladder's vref tap, the
buffer's input inverter on ``out`` and the prescaler on ``div``. Every transient starts from ``uic`` with the
ring kicked and the ladder taps at their dc values, and the count starts 1.5 ns in, after the centre current
has settled. The band is chosen at vref and trim 16 as the calibration chooses it. At trims 8, 16 and 31 the
deck reads the frequency at 11 points of the window (vref ± 0.175·VDD) over 12 cycles and takes the local
slope from a parabola through each point and its neighbours. ``slope_deviation_t16_pct`` is the largest
departure of any point's slope from the slope at vref, and the block's window is ±25% at trim 16. One more
reading at vref and trim 24 gives ``f_mid_t24_ghz``, and ``centre_spread_pct`` is the spread of the centre
frequency over trims 8, 16, 24 and 31 against its value at trim 16.

Results
-------

.. list-table:: ``decks/vtoi.sp``, revision 7a73074, schematic, trim 16, flicker from BSIM-CMG's default noise parameters
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss cold
   * - Centre device current (uA)
     - 111
     - 89
     - 149
     - 77
   * - Block supply current (uA)
     - 711
     - 587
     - 944
     - 463
   * - Power, block alone (mW)
     - 0.50
     - 0.39
     - 0.69
     - 0.31
   * - Power, bias mirror (mW)
     - 0.053
     - 0.039
     - 0.076
     - 0.036
   * - Gain at vref (uS)
     - 357
     - 263
     - 528
     - 214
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
   * - n/p mismatch (%)
     - 3.9
     - 2.3
     - 5.2
     - 8.2
   * - Noise on vn at 1 MHz (nV/√Hz)
     - 16.7
     - 21.8
     - 12.7
     - 15.4

.. list-table:: The same deck at the crossings
   :header-rows: 1

   * - Figure
     - ff hot low
     - ff slow passives
     - ss fast passives
   * - Centre device current (uA)
     - 141
     - 106
     - 119
   * - Block supply current (uA)
     - 945
     - 686
     - 760
   * - Power, block alone (mW)
     - 0.63
     - 0.50
     - 0.51
   * - Power, bias mirror (mW)
     - 0.062
     - 0.054
     - 0.053
   * - Gain at vref (uS)
     - 447
     - 452
     - 291
   * - s1 at vlo (mV)
     - 87
     - 61
     - 67
   * - vhold-side tail at vlo over vref
     - 0.50
     - 0.37
     - 0.46
   * - n/p mismatch (%)
     - 2.9
     - 4.8
     - 3.0
   * - Noise on vn at 1 MHz (nV/√Hz)
     - 18.0
     - 13.1
     - 19.8

The vref side's tail holds its current (ratio 1.00) everywhere. The vhold side's falls toward vlo by design,
because the resistor tail sets the pair's compression there. With the bias mirror the block and mirror draw
0.55 mW at tt. The gain at vref is 1.25 times that of the 8-fin trim bank at tt, ss and ff (286, 211 and
423 uS at revision 6708e24), and the noise on vn at 1 MHz rose by 5% at tt and ss, since trim 16 now passes
a quarter more of the pair's noise. At a calibrated code the pair's share is as before, because the code
falls by the same quarter.

The chain deck ran at every sign-off corner and crossing
(``taskset -c 5 python3 -m measure.deck decks/vtoi_ring.sp --corner X`` with ``--temp``, ``--vdd``,
``--rfactor`` and ``--cfactor`` at the crossings). Every one of its transients reached its stop time.

.. list-table:: ``decks/vtoi_ring.sp`` at trim 16, schematic
   :header-rows: 1

   * - Condition
     - Revision
     - Band
     - f at vref (GHz)
     - Slope at vlo, vref, vhi (GHz/V)
     - Worst departure
     - Centre spread over trims
   * - tt
     - 7a40f72
     - 20
     - 4.904
     - 3.47, 3.50, 2.75
     - 21.4%
     - 0.06%
   * - ss
     - 7a73074
     - 29
     - 4.938
     - 2.70, 2.58, 1.82
     - 29.5%
     - 0.10% (8, 16, 31)
   * - ff
     - 7a40f72
     - 5
     - 4.972
     - 4.58, 4.54, 3.28
     - 27.8%
     - 0.08%
   * - ss cold
     - 7a40f72
     - 28
     - 5.107
     - 3.91, 3.69, 3.64
     - 12.8%
     - 0.07%
   * - ff hot low
     - 7a40f72
     - 16
     - 5.017
     - 3.37, 2.94, 2.04
     - 30.5%
     - 0.18%
   * - ff slow passives
     - 7a40f72
     - 14
     - 5.012
     - 6.44, 8.00, 5.14
     - 35.8%
     - 0.08%
   * - ss fast passives
     - 7a40f72
     - 26
     - 4.960
     - 2.38, 1.93, 1.10
     - 43.3%
     - 0.07%

The window at trim 16 is met at tt (21.4%) and ss cold (12.8%) and missed at ss (29.5%), ff (27.8%) and
the other three crossings (30.5, 35.8 and 43.3%). In every missed case the slope at vhi is the low one, where
the ring's frequency gain per unit of starving current has fallen furthest. The 10-fin trim bank traded the
window for trim headroom (V-to-I local slope window). With the 8-fin bank the deck gave 13.4, 18.4 and 16.9%
at tt, ss and ff (revisions 799ee14 and 6708e24).

The centre frequency at vref does not depend on the trim. At tt it reads 4.9067, 4.9041, 4.9040 and
4.9053 GHz at trims 8, 16, 24 and 31 (``centre_spread_pct`` 0.055%), and the spread stays under 0.2% at
every condition.

The blocks bench measured the block in the loop at tt and ss (``taskset -c 5 signoff sim
signoff/sigwren.toml blocks --corner X``, schematic for the blocks, model for the loop figures). Every
calibration ends with ``cal_fail`` clear and locks in 1.786 us.

.. list-table:: Blocks bench, N = 15, 16 and 17
   :header-rows: 1

   * - Corner
     - Revision
     - Band and trim
     - Bandwidth (MHz)
     - Peaking (dB)
     - ``jitter_ps``
   * - tt
     - 7a40f72
     - 19/14, 21/14, 22/14
     - 15.53 to 15.93
     - 0.24 to 0.25
     - not computed at tt
   * - ss
     - 7a73074
     - 28/17, 29/23, 30/25
     - 13.06 to 16.61
     - 0.30 to 1.09
     - 2.86

At ss the 8-fin bank had given 28/22, 29/28 and 30/31 with ``cal_fail`` at N = 17, 13.5 to 15.7 MHz,
0.86 dB and 2.85 ps (revision c334244). N = 17 now reaches its full gain, which is why its peaking rose from
0.86 to 1.09 dB. The jitter at ss splits into 2.10 ps from the V-to-I converter, 1.26 from the bias mirror,
1.04 from the sampler, 0.79 from the ring, 0.57 from the filter, 0.39 from vref, 0.12 from the edges and
0.03 from the buffer (estimates from simulated sensitivities and .noise on transistors, flicker from
BSIM-CMG's default noise parameters).

The same bench ran at the four crossings (``taskset -c 5 python3 -m studies.crossings --crossings X
--benches blocks --jobs 1``, revision 7a40f72, schematic for the blocks, model for the loop figures).

.. list-table:: Blocks bench at the crossings, N = 15, 16 and 17
   :header-rows: 1

   * - Crossing
     - Band and trim
     - Bandwidth (MHz)
     - Peaking (dB)
     - ``jitter_ps``
   * - ss_cold
     - 27/14, 27/13, 29/14
     - 14.59 to 15.37
     - 0.63 to 0.73
     - 2.53
   * - ff_hot_low
     - 14/16, 16/16, 18/16
     - 14.47 to 14.54
     - 0
     - 2.54
   * - ff_slow_passives
     - 12/9, 14/9, 16/9
     - 20.47 to 21.09
     - 2.40 to 2.53
     - 4.28
   * - ss_fast_passives
     - 25/20, 26/31, 27/31
     - 11.51 to 15.21
     - 0
     - not computed

At ss_fast_passives the bench stopped in its noise view, and the calibration figures come from the model
run on the record that it had written. There N = 16 and 17 clamp at 31 with ``cal_fail`` set on a healthy
loop, and at ff_slow_passives the peaking is over the specification's 2 dB at every N (V-to-I local slope
window).

vds against vdsat
-----------------

Each cell gives vds/vdsat in mV at vlo, vref and vhi, trim 16 (``decks/vtoi.sp``, revision 7a73074,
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
     - 357/93, 343/93, 323/93
     - 357/123, 341/123, 320/123
     - 364/73, 352/73, 332/73
     - 322/74, 312/74, 296/74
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
     - 505/92, 490/111, 467/139
     - 500/129, 481/152, 457/182
     - 522/70, 509/86, 485/113
     - 445/69, 434/86, 416/109
   * - Nminus4
     - 531/111, 531/111, 531/111
     - 526/152, 526/152, 526/152
     - 544/86, 544/86, 544/86
     - 472/86, 472/86, 472/86
   * - Nfold
     - 167/81, 167/81, 167/81
     - 136/102, 136/102, 136/102
     - 189/66, 189/66, 189/66
     - 192/65, 192/65, 192/65
   * - Nfold_copy
     - 194/81, 208/81, 228/81
     - 164/102, 181/102, 202/102
     - 212/66, 224/66, 244/66
     - 219/65, 229/65, 245/65
   * - Nsum_n
     - 194/98, 208/104, 228/113
     - 164/124, 181/129, 202/138
     - 212/81, 224/86, 244/96
     - 219/82, 229/87, 245/95
   * - Nsum_copy
     - 155/98, 141/104, 121/113
     - 167/124, 150/129, 130/138
     - 155/81, 143/86, 122/96
     - 113/82, 103/87, 88/95
   * - Nsum_cascode
     - 341/87, 338/92, 334/100
     - 347/108, 343/113, 338/120
     - 342/73, 340/77, 337/87
     - 321/73, 319/77, 316/84
   * - Nsum_p
     - 204/107, 221/117, 245/132
     - 151/144, 171/156, 197/174
     - 239/84, 253/92, 276/107
     - 231/86, 243/93, 260/105
   * - Nsink_p
     - 233/98, 194/104, 133/113
     - 212/124, 164/129, 106/138
     - 259/81, 225/86, 160/96
     - 199/82, 170/87, 123/95
   * - Nout_p
     - 467/206, 506/237, 567/287
     - 453/273, 501/310, 559/356
     - 476/165, 510/193, 575/247
     - 466/170, 495/194, 542/232
   * - Nsource_n
     - 267/107, 237/117, 189/132
     - 234/144, 201/156, 158/174
     - 300/84, 271/92, 217/107
     - 230/86, 208/93, 172/105
   * - Nout_n
     - 433/150, 463/170, 511/204
     - 431/180, 464/200, 507/228
     - 435/131, 464/152, 518/196
     - 435/128, 457/144, 493/170

Apart from those two diodes, every conducting device is above its vdsat at tt and ff, and at ss and ss cold
in all but these cases, each at vhi:

- Nsink_p at ss (106 against 138 mV). vp is set by the ring's starving PMOS, which needs about 0.56 V of vsg
  there, so no sink on vp can reach BSIM-CMG's weak-inversion vdssat at 125 °C.
- Nsum_copy at ss (130 against 138 mV) and at ss cold (88 against 95 mV), and Nsource_n at ss (158 against
  174 mV). They are left to lose about as much current as Nsink_p, so that vn and vp stay matched (Outputs).

``saturation_margin_min_mv`` gives 8.2, -31.8, 25.6 and -6.9 mV at tt, ss, ff and ss cold, on Nsum_copy,
Nsink_p, Nsum_copy and Nsum_copy at vhi. At the other crossings it gives -16.8 mV at ff_hot_low and
-64.4 mV at ss_fast_passives, both on Nsink_p at vhi for the same reason, and 38.5 mV at ff_slow_passives
(same deck and revision).
