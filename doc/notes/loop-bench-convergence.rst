Loop bench time-step aborts at ff
=================================

Two loop bench runs at ff stopped with "timestep too small". The detector run at 50% phase stopped at
3.62 ns, on the feedback clock's edge, with a maximum step of exactly 5 ps, and the same deck ran with a step
of 4.93 ps. The prescaler's own bench met the same abort with round steps on PULSE clocks. Every step in the
loop bench is now kept off round values (3.93, 0.993, 1.67, 4.93 and 1.97 ps).

The settling run then stopped at 10.63 ns, just after the divider's reset was released, with ngspice naming
the shared logic-high net. That net carried every static logic input through one 2-fin inverter. Neither a
shunt conductance on every node nor another step size helped, while an 8-fin level driver ran through. The
shared level nets are now driven by 8-fin inverters, since they stand for many of the logic's output drivers
at once. The product's blocks were not changed.

With the stronger level driver the ff pre-run stopped at the reset release instead (10.01 ns). A reset edge of
100 ps at the source, in place of 20 ps, ran through, while more Newton iterations a step did not help. Every
logic input of the bench now switches in 100 ps at its source, ahead of its kit inverter.

The ff settling run still stopped, at 23.9 ns, naming the same net, and looser tolerances, a damped
trapezoidal rule (xmu = 0.45) and a larger gmin each failed at 10.8 to 23.9 ns. With 50 fF on each shared
level net, standing for the logic's wiring, the run went through. The level nets now carry that load.

The ff settling run still stops, now at 14.1 ns, and it stopped at 10.9 ns even with Gear integration, so
trapezoidal ringing is not the cause. Each stop falls just after a divider edge. With the PFD's feedback input
tied low, or with the divider held in reset, the same deck runs through, while removing the Johnson counter
does not help. A run to 14.104 ns shows the PFD working as it should up to the stop: up rises on the
reference edge at 12.99 ns, dn on the divider edge at 14.08 ns, and the 16 ps reset pulse clears both by
14.10 ns. The solver gives up a few ps after that pulse ends, so the stop is numerical and follows the
PFD's short reset pulse at -40 °C, although the PFD's own bench runs at ff. It is open, so the spur and lock
rows stand in the pending list for ff.

Every run named here simulates the schematic.
