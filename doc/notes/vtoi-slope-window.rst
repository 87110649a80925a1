V-to-I local slope window
=========================

The local slope of the chain of bias mirror, V-to-I converter and ring must stay within ±25% of its value at
vref across the fine window at trim 16 (``slope_deviation_t16_pct`` of ``decks/vtoi_ring.sp``). With rdeg at
4.8 kOhm the present netlist misses it at every sign-off corner and at every crossing.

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
falls to 0.86, 0.86, 0.87 and 0.88 of the present netlist's, and ``decks/vtoi.sp`` at ss gives 96.4 uS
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
  last step, and source stepping failed near zero supply. The present netlist solves all 39 at both
  conditions. The deck solves each operating point from scratch with only four of the prescaler's dynamic
  nodes set, which is the likely cause, as for the same stop at ss_cold (Operating points at the cold slow
  crossing). Until the deck starts from ``uic``, it prints no window figure at ff.
- At ss cold the tail leaves saturation slightly earlier than with the present netlist (s1 46.0 against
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
gave 11.9, 15.7 and 17.4% at tt, ss and ff. The deck has not yet been run at ss, ff or the crossings.
