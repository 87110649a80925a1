Loop bench time-step aborts at ff
=================================

Cause
-----

The closed-loop settling run at ff stopped at 14.1 ns with "timestep too small ... trouble with node
logic_lo". The stop was numerical. With ``set ngdebug`` every node reads NaN from the first failed Newton
step on, and ngspice then names the first node in the deck's order, which is innocent. A deck of two kit
inverters with ff devices and a maximum step of 3.93 ps aborts the same way, while the real ff settling deck
with a maximum step of 0.993 ps ran to its split at 140 ns with the circuit unchanged.

Fix
---

Every transient of the blocks bench and the loop bench now runs with trapezoidal integration and a maximum
step of 0.993 ps (``runs.STEP``). The bench changes that answered the named net were taken out, because the
bench's logic inputs stand for the logic's own output cells:

- the 8-fin level drivers with 50 fF on each level net are 2-fin kit inverters again, with no added load;
- the logic inputs switch in 20 ps at their source, not 100 ps;
- the maximum steps no longer avoid round values (3.93, 1.67, 4.93 and 1.97 ps were used before).

Every logic input of the IP has its own 2-fin kit inverter, as a logic output cell would drive it, and starts
at its level.

Result
------

With these changes the ff loop bench ran through: the band table, the tuning curve, the detector, the
pre-run and the closed loop of 42 reference cycles at band 1 and trim 15, with no "timestep too small" and no
NaN.

.. list-table:: Loop bench at ff with a 0.993 ps step (schematic)
   :header-rows: 1

   * - Figure
     - Value
   * - locked
     - 1
   * - settle_ns
     - 29.0
   * - spur_dbc
     - -63.7
   * - lock_error_pct
     - 57.0
   * - step_error_pct
     - 3.8
   * - power_mw
     - 5.05
   * - cpu_s
     - 2151

Every run named here simulates the schematic.
