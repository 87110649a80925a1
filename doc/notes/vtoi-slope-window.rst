V-to-I local slope window
=========================

The local slope of the chain of bias mirror, V-to-I converter and ring must stay within ±25% of its value at
vref across the fine window at trim 16 (``slope_deviation_t16_pct`` of ``decks/vtoi_ring.sp``). With rdeg at
4.8 kOhm the degenerated pair of revision 777b609 missed it at every sign-off corner and at every
crossing. The present netlist meets it at tt and ss cold and misses it elsewhere (Trim headroom).

The corners ran with ``make deck DECK=vtoi_ring CORNER=X`` and the crossing with slow passives
(ff_slow_passives, with ff devices at -40 °C and 0.735 V, rfactor 1.2 and cfactor 1.1) with ``python3 measure/deck.py
decks/vtoi_ring.sp --corner ff --rfactor 1.2 --cfactor 1.1``, all at revision 777b609 (schematic) with the
changes named for each attempt.

.. list-table:: Present netlist, trim 16, revision 777b609, schematic
   :header-rows: 1

   * - Condition
     - Band
     - Worst deviation
   * - tt
     - 20
     - 27.1%
   * - ss
     - 29
     - 27.2%
   * - ff
     - 5
     - 34.9%
   * - ff_slow_passives
     - 14
     - 36.7%

At the four crossings the deviation is 91.1, 27.0, 36.7 and 41.5% at ss_cold, ff_hot_low, ff_slow_passives
and ss_fast_passives (``make crossings``, revision 78196c5). The ss_cold case has a cause of its own (V-to-I
tail at ss cold).

Cause
-----

Across the window the ring's frequency gain per unit of starving current falls by 2.5, 2.9, 3.7 and 4.3
times at ss, tt, ff and ff_slow_passives. The block's output current gain rises from vlo to vhi by only
1.65, 2.0, 2.2 and 2.9 times (dc transfer into the ring's replica devices, read against the deck's curve).
The 40 nm expansion devices carry 10.9 uA at vref and 64 uA at vhi at tt, so they leave weak inversion just
above vref and their transconductance grows ever more slowly toward vhi. At vlo, where s1 falls to 90 mV at
tt, the tail adds its own output conductance to the pair and keeps the slope high where the ring is already
steepest.

Search
------

Candidate sizes were screened from the dc transfer of the bias mirror, the V-to-I and the ring's replica
devices, mapped through the frequency-against-current curve of each condition's band from the present
netlist's deck run (all 33 points of trims 8, 16 and 31). For attempt 1 the screen came within 1.5 points of
the deck at every condition. In the screen, sram and lvt expansion devices gave 35% or more at one condition
at their best sizes, and a resistor in each expansion device's source, scaled by rfactor, gave 31% at best.
Longer rvt devices stay in weak inversion further up the window and helped most. Every size that met 25% at
all four conditions lowered the gain at vref at tt by 12% or more, because the linear part of the pair must
shrink against the expansion term. At the present gain the best screen result was about 32%.

Attempts
--------

.. list-table:: Worst deviation at trim 16, vtoi_ring deck, revision 777b609 with the change, schematic
   :header-rows: 1

   * - Attempt
     - tt
     - ss
     - ff
     - ff_slow_passives
   * - 1: expansion devices 62 fins at 320 nm, rdeg 6 kOhm
     - 19.2%
     - 15.0%
     - 23.0% (one trim 8 reading failed)
     - 22.0%
   * - 2: as 1, with both tails 464 fins at 80 nm (74 uA at tt, as before)
     - not run
     - not run
     - one trim 16 reading failed
     - one trim 16 reading failed
   * - 3: as 1, with the expansion devices at 64 fins
     - not run
     - not run
     - two readings failed
     - 22.9%

Attempt 1 meets the window at every condition. Its slopes at vlo, vref and vhi are 3.28, 2.75 and
2.58 GHz/V at tt, 2.29, 2.03 and 1.73 at ss, 4.33, 3.52 and 3.00 at ff and 5.89, 6.15 and 4.80 at
ff_slow_passives. The ff figure comes from the deck's trim 16 table, since the deck prints no figures once a
reading has failed. The frequency at vref is unchanged to 0.1 MHz at every condition. The slope at vref
falls to 0.86, 0.86, 0.87 and 0.88 of the 777b609 netlist's, and ``decks/vtoi.sp`` at ss gives 96.4 uS
against 112.3 uS. The output noise is unchanged (7.98 and 7.97 pA/√Hz at 1 MHz on vn at ss, flicker from
the model's default parameters), and the mismatch figure falls from 2.08% to 1.78%. At ss cold with vhold at
vlo, s1 falls from 47.9 to 46.0 mV and the tail current from 0.826 to 0.816 of its value at vref, because
the larger rdeg leaves more current in the input device at vlo and raises its gate-source voltage.

Attempt 2 lengthens the tails to take their output conductance out of the slope at vlo. It holds the tail
at ss cold at 0.827 of its value at vref (s1 45.8 mV), and the screen gave 15.7, 14.9, 18.8 and 23.2% (tt,
ss, ff, ff_slow_passives). Attempt 3 tested whether the failed readings follow one size. They do not,
because at 64 fins the ff run lost two other readings (trim 16 at vref + 0.14·VDD and trim 31 at
vref - 0.14·VDD).

The blocks bench ran attempt 1 at every corner (``signoff sim signoff/sigwren.toml blocks --corner X``,
schematic, model for the loop figures). It starts its transients from ``uic`` and lost none. The reference
rows are the sign-off run of revision 488f1d2, whose netlists, model and logic are those of 777b609. The
sign-off figures of the present logic are in the datasheet (Results).

.. list-table:: Attempt 1 on the blocks bench
   :header-rows: 1

   * - Corner
     - Band and trim for N = 15, 16, 17
     - Bandwidth (MHz)
     - Peaking (dB)
     - ``jitter_ps``
   * - tt, 488f1d2
     - 19/14, 20/15, 22/13
     - 13.79 to 15.73
     - 0.17
     -
   * - tt, attempt 1
     - 19/17, 20/17, 22/16
     - 14.62 to 15.62
     - 0.22
     -
   * - ss, 488f1d2
     - 28/18, 29/19, 30/23
     - 13.25 to 14.97
     - 0.72
     - 2.83
   * - ss, attempt 1
     - 28/23, 29/23, 30/24
     - 13.84 to 14.72
     - 0.68
     - 2.92
   * - ff, 488f1d2
     - 3/10, 5/12, 7/12
     - 14.11 to 17.99
     - 0.019
     -
   * - ff, attempt 1
     - 3/12, 5/13, 7/13
     - 14.94 to 17.68
     - 0.017
     -

The bands are unchanged, and every trim stays inside its range, the highest being 24 for N = 17 at ss.

None was kept, for two reasons:

- In every attempt one or two of the 39 transients at ff, or at ff_slow_passives, stopped on their operating
  point ("Transient op failed, timestep too small"). Dynamic gmin stepping reached 1e-12 and then failed its
  last step, and source stepping failed near zero supply. The 777b609 netlist solves all 39 at both
  conditions. The deck solves each operating point from scratch with only four of the prescaler's dynamic
  nodes set, which is the likely cause, as for the same stop at ss_cold (Operating points at the cold slow
  crossing). Until the deck starts from ``uic``, it prints no window figure at ff.
- At ss cold the tail leaves saturation slightly earlier than with the 777b609 netlist (s1 46.0 against
  47.9 mV). The jitter at ss rises from 2.83 to 2.92 ps, and the V-to-I's share of it from 1.86 to 1.98 ps,
  although the block's output noise density at trim 16 is unchanged. The likely cause is the trim at lock,
  23 instead of 19, which passes more of the pair's noise.

Attempt 1 shows that the expansion devices alone can meet the window with every trim inside its range.
Keeping it needs ``decks/vtoi_ring.sp`` to start its transients from ``uic`` with the prescaler's floating
nodes set, as the blocks bench does, and a rerun of the deck at every corner and the crossing. The case is
open in ``signoff/pending`` (``vtoi_slope_window``, ``vtoi_slope_crossing``).

Resistor-tailed pair
--------------------

With the resistor-tailed pair, 32-fin 640 nm expansion devices and trim legs at twice the load current at
trim 16, the chain deck at tt gives a worst departure of 13.4% at trim 16 (slopes 2.44, 2.81 and 2.56 GHz/V
at vlo, vref and vhi, band 20, ``decks/vtoi_ring.sp``, revision 799ee14, schematic). The sizes came from a
screen of the block's dc transfer mapped through each condition's frequency-against-current curve, which
gave 11.9, 15.7 and 17.4% at tt, ss and ff. The deck at revision 6708e24 gave 18.4% at ss (band 29) and
16.9% at ff (band 5).

Trim headroom
-------------

That netlist left the gain at vref at ss at about 0.87 of the former block's, and the blocks bench at ss
calibrated N = 15, 16 and 17 to trims 22, 28 and 31, the last clamped with ``cal_fail`` set on a healthy
loop (revision c334244, model). The trim that calibration picks scales as the needed gain over the block's
gain on the lock side, and N = 16 and 17 lock above vref at ss, so the upper half of the curve needs about
1.25 times its slope. The model's calibration on that blocks record with the curve above vref scaled by
1.1, 1.2 and 1.3 gave N = 17 trims of 30, 28 and 24. That estimate runs high, since for attempt 2 below it
reads 28 where the blocks bench gave 25.

The window and the headroom pull against each other at trim 16. At vhi the ring's frequency gain per unit
of starving current at ss is 0.65 of its value at vref, and at ff it falls from 8.3 to 2.4 MHz/uA, while at
ss the p side also runs short of headroom (Nsink_p at 106 mV, V-to-I converter, Outputs). With the n and p
outputs made to copy sum_n exactly in the screen below, the slope at vhi at ff still stayed at 3.1 GHz/V
for every candidate, so more expansion raised the slope at vref as much as at vhi. Any change that adds a
quarter to the upper-half slope at ss therefore takes the window at trim 16 past 25% at ss or ff.

Candidates were screened from the block's dc transfer into the ring's gates (output diode current at the
deck's 11 points), mapped through each condition's frequency-against-current curve from the deck's 33
points of revision 6708e24 (799ee14 at tt) and added as a change to the deck's own curve. For the kept
netlist the screen gave 23.3, 29.7 and 32.5% at tt, ss and ff against 21.4, 29.5 and 27.8% from the deck.

.. list-table:: Trim headroom against the window at trim 16, revision 6708e24 with the change, schematic
   :header-rows: 1

   * - Attempt
     - Window at tt, ss, ff
     - Upper-half slope at ss against 6708e24
     - N = 17 trim at ss
   * - 1: trim legs at 9 fins a code
     - 16.3 and 23.5% at tt and ss (screen), ff not screened
     - not screened
     - not estimated, with 1.12 times the gain at vref at every corner
   * - 2: trim legs at 10 fins a code, kept
     - 21.4, 29.5, 27.8% (deck)
     - 1.2
     - 25 (blocks bench)
   * - 3: as 2 with 9 kOhm tails, 512-fin sum devices and cascode and a 1024-fin sum_p
     - 17.0, 22.9, 27.9% (screen)
     - 1.11
     - about 29 (model on the scaled record)
   * - 4: as 3 with 8 kOhm tails and 36-fin expansion devices at 800 nm
     - 19.0, 28.6, 29.7% (screen)
     - 1.12
     - about 29 (model on the scaled record)
   * - 5: trim legs at 11 fins a code with the sum devices of 3
     - 28.0, 34.7, 40.7% (screen)
     - 1.25
     - about 26 (model on the scaled record)

Attempt 2 is kept, because a code clamped at 31 sets ``cal_fail`` on a healthy loop, while the window at
trim 16 is a diagnostic. Its curve at any code is the curve that the 8-fin bank gave at 1.25 times that
code, so at the codes calibration now picks the loop sees the swing that it saw before. At trim 8 the deck
gives 30.3% at tt and 21.6% at ss (revision 7a40f72, and 7a73074 at ss).

With the kept netlist the chain deck gives 21.4, 29.5 and 27.8% at tt, ss and ff, and 12.8, 30.5, 35.8 and
43.3% at ss_cold, ff_hot_low, ff_slow_passives and ss_fast_passives (revision 7a40f72, and 7a73074 at ss,
schematic, V-to-I converter, Results). At ss_fast_passives, with the smallest band capacitance, the slope at
vhi is 1.10 GHz/V against 1.93 at vref.

The blocks bench at ss calibrates N = 15, 16 and 17 to bands and trims 28/17, 29/23 and 30/25 with
``cal_fail`` clear, bandwidth 13.06 to 16.61 MHz, peaking 0.30 to 1.09 dB, lock in 1.786 us and
``jitter_ps`` 2.86 (``taskset -c 5 signoff sim signoff/sigwren.toml blocks --corner ss``, revision 7a73074,
schematic for the blocks, model for the loop figures).

At ss_fast_passives the headroom is still short. The blocks bench there stopped in its noise view ("the
kicks walk 0.949 cycles through the ring's period, not one") after it had written its record, and the model
run on that record (``model.loop.evaluate``, the function the bench calls) calibrates N = 15, 16 and 17 to
bands and trims 25/20, 26/31 and 27/31, with ``cal_fail`` set at N = 16 and 17 while the loop gives 15.2
and 11.7 MHz and 0 dB at code 31 (``python3 -m studies.crossings --crossings ss_fast_passives --benches
blocks``, revision 7a40f72, schematic record, model figures). The same record with the curve above vref
scaled by 1.4 calibrates both to 26 and 25. The step factors of the trim law, fitted to the sign-off
corners, ask for more than the loop needs there, and the block would need about 1.4 times its upper-half
slope at that crossing to satisfy them.

At ff_slow_passives the same bench calibrates every N to code 9 and gives 20.5 to 21.1 MHz with 2.40 to
2.53 dB of peaking, over the specification's 2 dB (revision 7a40f72, model). The 8-fin bank of revision
4f18abd gave 2.08 dB at N = 17 there. The slope at vref at trim 16 is 8.0 GHz/V at that crossing and the
window 35.8%, so the two counts of the trim law, taken with the bank at 16, straddle a curve that is bent
more than at any other condition. The cause was not isolated by a run.

At ss_cold and ff_hot_low every code lies between 13 and 16 with ``cal_fail`` clear, 14.5 to 15.4 MHz and
at most 0.73 dB (same command and revision).

Status: the window at trim 16 stays missed at ss (29.5%) and ff (27.8%) with the headroom kept at the
sign-off corners, and the row ``vtoi_slope_window`` holds the best figures. The clamp at ss_fast_passives
stays open until the trim is measured where the loop locks, without fitted factors, and the peaking at
ff_slow_passives is open with it. A ring starved harder at its top end, or a supply that
leaves vp more room, would lift the slope at vhi. Neither is in the V-to-I converter.
