Loop bench over its CPU budget
==============================

Failure
-------

The loop bench ran the whole transistor top level for 70 reference cycles at a 0.993 ps step, because the
logic's lock detector needs 64 good cycles after WATCH begins. In the sign-off run of revision 2787456 it took
3143, 3055 and 3242 s of CPU at tt, ss and ff, over the 30 minutes a corner that the specification allows, and
a two-core CI run of revision e735cb6 (``taskset -c 0,1``) spent 7219 s in the spec group alone, past CI's
120 minutes.

Cause
-----

Nearly all of the time is the BSIM-CMG devices of the ring, buffer and divider, which switch on every step.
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

At 4.9 s/ns the old run of about 234 ns costs about 1150 s, and with the block measurements (about 370 s at
ff) and the pre-run the bench needs about 1600 s on a quiet machine. Under CI's load the same run read about
twice that, so a single transistor run cannot stay within 1800 s a corner.

Fix
---

The loop bench now makes the specification's two runs, each in the same bench at the same corner:

- The settling run closes the loop a quarter period ahead of the model's lock phase with every block on
  transistors except the ring, buffer and divider. Those are replaced by a behavioural oscillator
  (``benches/behavioural/oscillator.sp``): the starving gates of the three stages as load on vn and vp, a
  cubic of the ring frequency in vn fitted to every slot of the corner's own tuning runs, a phase integrator
  held through reset, and the divided clock and Johnson code drawn from it. The fit holds every trim's slots
  within 0.2% at ff, since vn sets the starving current whatever the trim. The product logic runs in it
  through d_cosim and must show lock.
- Two runs of ten reference cycles on the whole transistor top level start from the settling run's held
  voltage and C1 voltage: the hold run at the settling run's lock phase, for the count, spur and power, and
  the step run a quarter period ahead of it, for the count, the sign of the correction and the comparison
  with the model. The logic in both starts its lock detector one good cycle short of lock, so it shows lock
  unless a cycle goes wrong.

The held node rises by tens of mV from its .ic while the V-to-I converter powers up from uic, because of
the input pair's gate charge, and the first hold run at ff (loop bench run by hand, schematic) therefore started 5% of a period
from its lock phase and read a spur of -47.4 dBc on the way back. A 2 ns open-loop run now measures that kick, and
both transistor runs start the held node lower by it.

The first behavioural ring took its frequency from vn alone, which met the ff tuning slots within 0.16% but
missed the ss slots by 0.71% (``signoff sim`` loop at ss, schematic tuning runs), and a check that the measured frequency rises with vn stopped the bench at ss,
because the V-to-I's two output copies track each other a little differently at each trim. A cubic in vn with
a quadratic in vp then stopped it at tt: vp moves almost exactly against vn, so the two terms traded off and
the cubic fell with vn near one end. The fit now takes a cubic in vn and a straight term in vp's departure
from its line against vn, which meets every slot within 0.09, 0.35 and 0.16% at tt, ss and ff and rises with
vn across the whole range.

A 3.97 ps step on the settling deck at ff (run by hand, schematic) stopped at 12.8 ns with "timestep too small", so every run keeps
the 0.993 ps step.

In the two-core CI run of revision a17519d (``.ci/run`` under ``taskset -c 0,1``, schematic) the loop bench
took 1518, 1492 and 1422 s of CPU at tt, ss and ff, and the whole run 4313 s of wall time. The same bench at
ff took 1282 s on a lightly loaded machine, so about a sixth of the two-core figure is the contention of four
ngspice runs on two cores.
