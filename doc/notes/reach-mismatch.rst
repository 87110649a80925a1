Band table out of reach under mismatch
======================================

The ring's free-running frequency follows the V-to-I's centre current, which every band shares, so threshold
mismatch in the bias mirror and the V-to-I moves the whole band table at once. Band 0 at vlo at ff must stay
at or under 4.6875 GHz on the worst part, and band 31 at vhi at ss at or over 5.3125 GHz
(``reach_band0_vlo`` and ``reach_band31_vhi``). The reach bench (``benches/reach_bench.py``, schematic,
delvtrand of 25 mV/√nfin on every device of the bias mirror, the V-to-I and the ring, seeds 101 to 116, trim
16) judges both.

With the 8-fin bias mirror, 30 seeds at ff moved band 0 at vlo from 3.92 to 5.26 GHz against 4.54 GHz
nominal. A 64-fin output device at 160 nm with a 4:1 mirror, and a 64-fin input copy in the V-to-I, still
gave 8.0% one sigma and 4.93 GHz on the worst seed (revision 89ae17f, junction areas on every device). Runs
with mismatch on one block at a time put the bias at 4.5%, the V-to-I at 6.7% and the ring at 0.4%. The
V-to-I's mirrors run in deep weak inversion, where gm/id is near 38/V at -40 °C, so even 512-fin devices pass
several percent of current error on at every mirror stage.

The changes that followed are listed below. The two placements of the bands were made on a branch that
did not yet carry the degenerated input copy, and were merged at revision 0932e6f.

.. list-table::
   :header-rows: 1

   * - Change
     - Revision
     - Result at ff (schematic)
   * - Bias mirror with a 256-fin output device and a 1024-fin diode at 640 nm (gm/id near 16/V)
     - 543f298
     - bias share 1.3%
   * - V-to-I input copy (Nbias, Nbias_copy, Ncentre) with 100 mV of source degeneration
     - 339fb4d
     - V-to-I share 4.9%, 5.9% in all, worst seed 4.65 GHz against 4.24 GHz nominal
   * - Bands placed again: 82 fF fixed load, 11 fF unit, 16 switch fins per unit
     - 791b9b3
     - worst seed 4.71 GHz, over 4.6875 GHz, with 6.1% one sigma at ff and 0.9% at ss
   * - Bands placed again: 84 fF fixed load, 12 fF unit, 12 switch fins per unit
     - b8215e8
     - both rows met

The sum chain and the fold could not take the input copy's degeneration, because their headroom at vhi and
trim 31 is already used at ss. The third row shows why the table must sit lower than a placement that
balances the nominal ends. The spread at ff (cold) is several times that at ss (hot), so the ff end binds. A
wider unit alone would have pushed the largest step at ss past 5.8%, so the switches were narrowed to free
step headroom for the 12 fF unit.

The sign-off run of revision c314188 gives 4.300 GHz for band 0 at vlo at ff and 5.778 GHz for band 31 at
vhi at ss on the worst seed. The present placement, with the nominal ends and the spread, is in Ring
oscillator (Band placement, Results), and the mirror sizes in Bias mirror (Output mirror) and V-to-I
converter (Input copy).
