Loop bench over its CPU budget
==============================

The loop bench ran the whole transistor top level for 70 reference cycles at a 0.993 ps step, because the
logic's lock detector needs 64 good cycles after watch begins. In the sign-off run of revision 2787456 it took
3143, 3055 and 3242 s of CPU at tt, ss and ff, over the 30 minutes a corner that the specification allows, and a
two-core CI run of revision e735cb6 (``taskset -c 0,1``) spent 7219 s in the spec group alone, past CI's 120
minutes.

Nearly all of the time goes to the BSIM-CMG devices of the ring, buffer and divider, which switch on every step.
A timed slice at ff on a quiet machine (schematic) gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU
   * - whole top level, loop open (``loop_pre``)
     - 16 ns
     - 78 s (4.9 s/ns)
   * - top level with a behavioural ring and divider, loop open (``settle_pre``)
     - 16 ns
     - 27 s (1.7 s/ns)

At 4.9 s/ns the old run of about 234 ns costs about 1150 s, and with the block measurements (about 370 s at ff)
and the pre-run the bench needs about 1600 s on a quiet machine. Under CI's load the same run read about twice
that, so a single transistor run cannot stay within 1800 s a corner.

The loop bench now makes the specification's two runs at the same corner: a settling run of 70 cycles with a
behavioural ring and divider fitted to the corner's own tuning runs and the product logic in it, then a hold run
and a step run of ten reference cycles each on the whole transistor top level (Testbenches, Loop bench, and
``benches/loop_bench.py``). Three problems met on the way are handled there.

- The held node rises by tens of mV from its ``.ic`` while the V-to-I converter powers up, so the first hold run
  at ff (run by hand, schematic) started 5% of a period from its lock phase and read a spur of -47.4 dBc on the
  way back. An open-loop kick run as long as the wait before the close (9.6 ns, the 6.4 ns reset release plus one
  reference period) now measures that rise, and both transistor runs start the held node lower by it.
- The first behavioural ring took its frequency from vn alone. It missed the ss tuning slots by 0.71%
  (``signoff sim`` loop at ss, schematic tuning runs), and the check that the fitted frequency rises with vn
  stopped the bench at ss, because the V-to-I's two output copies track each other a little differently at each
  trim.
- A cubic in vn with a quadratic in vp then stopped it at tt. vp moves almost exactly against vn, so the two terms
  traded off and the cubic fell with vn near one end. The fit now takes a cubic in vn and a straight term in vp's
  departure from its line against vn. It met every slot within 0.15, 0.13 and 0.30% at tt, ss and ff and rose with
  vn across the whole range (two-core sign-off run of revision c314188, schematic tuning runs).

In the two-core CI run of revision c314188 (``.ci/run`` under ``taskset -c 0,1``, schematic) the loop bench took
1317, 1309 and 1272 s of CPU at tt, ss and ff, and the whole run 4199 s of wall time.
