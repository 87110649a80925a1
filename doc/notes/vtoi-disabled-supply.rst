V-to-I disabled supply
======================

With en low the V-to-I deck loaded by the ring reads a supply (``off_supply_na``, the block and the bias
mirror at trim 16 and vhold = vref) of 1.57 uA at tt, 33.3 uA at ss and 0.088 uA at ff, against 1.0 uA at tt
on the former deck with 8-fin replicas (revision 5e73109). The reading was held suspect, since ss read the
most and ff the least, and the deck takes it from the initial solution of a short transient.

Runs
----

Each run below is schematic and ran through ``python3 -m measure.deck DECK --corner C``. The deck row is
``decks/vtoi.sp`` at revision 2481b88, with the same figures at revision 2214210. The op and transient rows
ran the deck's netlist of revision 2214210 with en low from the start and the control section changed as
the row says, and the former deck ran on the netlist of its own revision. Those variants were not kept.

.. list-table:: Disabled supply of the block and the bias mirror (uA)
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - deck, initial solution of the transient
     - 1.566
     - 33.29
     - 0.0875
   * - op with the ring
     - 1.566
     - 33.29
     - no operating point
   * - op with the ring, buffer and prescaler replaced by the 8-fin replicas of revision 5e73109
     - 1.566
     - 33.29
     - 0.0875
   * - former deck and netlist of revision 5e73109
     - 1.010
     - 18.50
     - 0.0673
   * - 20 ns transient, mean over its last 5 ns
     - 1.584
     - 33.27
     - 0.104

No run that converged showed NaN. The op with the ring at tt converged by source stepping after gmin stepping failed.

Cause
-----

The reading is the block's own leakage. The corners carry their temperatures (tt 25 °C, ss 125 °C, ff
−40 °C), and subthreshold leakage rises about twentyfold over each of those steps, which is the order the
deck reads. The former netlist orders the corners the same way. The largest paths, from the drain currents
at the deck's initial solution, are the wide slvt devices whose gates the enable switches hold at their own
source rail:

.. list-table:: Share of the disabled supply
   :header-rows: 1

   * - Device
     - Path
     - tt
     - ss
     - ff
   * - Ncentre, 708 fins
     - into sum_n, sunk by Noff_sum_n
     - 0.41 uA
     - 8.40 uA
     - 13 nA
   * - Nsource_n, 512 fins
     - into vn, sunk by Noff_n
     - 0.30 uA
     - 7.91 uA
     - 10 nA
   * - Nsink_p, 512 fins
     - out of vp, fed by Noff_p
     - 0.25 uA
     - 6.67 uA
     - 23 nA
   * - Nbias_copy, 256 fins
     - into nbias, sunk by Noff_nbias
     - 0.15 uA
     - 3.09 uA
     - 5 nA
   * - trim legs at code 16
     - through the trim switches into sum_n and the fold
     - 0.35 uA
     - 5.32 uA
     - 22 nA

At ff gate-induced drain leakage, chiefly of Nsink_p, Nsum_cascode and the bias mirror's output device, is
11 nA of the 88 nA. The rise at tt from 1.0 to 1.57 uA is Ncentre and Nbias_copy, 0.55 uA together, which
grew from 20 fins at 60 nm to 708 fins at 40 nm and from 8 to 256 fins with the input copy.

The deck is sound. The block's nodes carry no initial condition, so the initial solution is the block's dc
state, and it agrees with both operating points to four digits. The held ring and prescaler nodes reach the
block only through the starving gates. A longer transient reads more, not less. Once released, stage 1's
head node falls from vdd to 0.22 V within 0.1 ns, which pulls vp down by 58 mV through the gates of Nhead,
and the 2-fin Noff_p restores it slowly. At tt the supply reads 14.8 uA at 0.1 ns, 1.74 uA at 3 ns and
1.58 uA at 20 ns, and at ff 0.104 uA at 20 ns.

Status
------

Explained. No figure of the disabled state changed, and the deck's comment now says why the reading is
taken at time zero. At ss the 2-fin switches hold vn 34 mV above vss and vp 45 mV below vdd while they carry the leakage
of Nsource_n and Nsink_p. The specification has no row for the disabled supply.
