Loop bench time-step aborts at ff
=================================

The closed-loop settling run at ff stopped at 14.1 ns with "timestep too small ... trouble with node logic_lo"
(loop bench, ff, schematic). The stop was numerical. With ``set ngdebug`` every node reads NaN from the first
failed Newton step on, and ngspice then names the first node in the deck's order, which is innocent. A deck of two
kit inverters with ff devices and a maximum step of 3.93 ps aborts the same way, while the real ff settling deck
with a maximum step of 0.993 ps ran to its split at 140 ns with the circuit unchanged. Later, a 3.97 ps step on the settling
deck with the behavioural ring at ff stopped at 12.8 ns in the same way (run by hand, schematic).

Every transient of the transistor benches now runs with trapezoidal integration and a maximum step of 0.993 ps
(``STEP`` in ``measure/runs.py``, Testbenches, Run settings). The bench changes that answered the named net
were taken out, because the bench's logic inputs stand for the logic's own output cells:

- The 8-fin level drivers with 50 fF on each level net are 2-fin kit inverters again, with no added load.
- The logic inputs switch in 20 ps at their source, not 100 ps.
- The maximum steps no longer avoid round values (3.93, 1.67, 4.93 and 1.97 ps were used before).

The loop bench has run through at ff at this step since, and locked there in all three runs of the two-core
sign-off run of revision c314188 (schematic).
