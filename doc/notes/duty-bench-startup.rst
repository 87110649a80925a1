Duty bench start-up
===================

Two nodes of the oscillator path settle far more slowly than the ring, and both moved the first runs of the duty
bench. Those runs started with ``uic`` and the ring kick of the blocks bench, with the open band plates at 0 V
(ss, band 29, trim 22, schematic, runs of revision 6d2bb0f).

With the held charge started at the lock voltage, it rose by 28 mV within the first 0.1 ns while the V-to-I
converter's input pair came up from zero, and the ring ran at 5.07 GHz in place of 5 GHz (``build/duty/probe_ss``).

The open plates settle through their resistors and the leakage of their switches with a time constant of about
10 ns. In a 12 ns run with the held charge started 28 mV low, the mean of plate 0 rose from 0.334 V to 0.364 V in
the first stage and from -0.18 V to 0.19 V in the second, whose output the kick starts at vdd. Over the same time
the duty of ``clk_p`` fell from 50.17% to 49.99% and was still moving (``build/duty/plates_zero_ss``). A run long
enough for the plates to settle costs over 50 s of CPU, against about 12 s for the short run that each seed needs.

The bench now finds start values for both from two nominal runs and a secant on the plates, and the nominal run
must show no plate drifting by more than 5 mV/ns (Testbenches, Duty bench, and ``benches/duty_bench.py``). At ss
the first nominal run drifted by 3.4 mV/ns. One more secant step brought that to 0.12 mV/ns and moved the duty by
0.002%, which set the limit. An 8 ns run from the refined start values held the duty of ``clk_p`` between 49.875%
and 49.879% (``build/duty/long_ss``, schematic).

At tt and ff the first seed runs then stopped short of the window, because the offsets move a seed's frequency at
the lock voltage from 4.75 to 5.39 GHz (tt) and from 4.58 to 5.53 GHz (ff). Each run now lasts 8.2 nominal periods
after the settling time, in place of 7.3.
