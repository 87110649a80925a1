Gain trim error over the count phase
====================================

The gain trim measured the lock-side half window over two 96-cycle counts and
scaled the trim code in proportion. Swept over the count phase, by scaling
every band by 0.990 to 1.010 in 41 steps, the trimmed half window missed its
aim of 27N fref/384 by the amounts below (twin of revision 777b609 driving the
model plant in Python on the blocks records).

.. list-table:: Trim error before the fix, lowest and highest over 41 count phases
   :header-rows: 1

   * - Corner
     - N = 15
     - N = 16
     - N = 17
   * - tt
     - −9.7% to +1.3%
     - −7.8% to +3.6%
     - −9.5% to +1.8%
   * - ss
     - −13.8% to +10.9%
     - −14.2% to +9.6%
     - −10.9% to +12.0%
   * - ff
     - −15.2% to +12.8%
     - −15.5% to +12.6%
     - −15.7% to +6.3%

There were two causes. The difference of two counts of about 384 carries up to
two counts of phase error on a difference of 25 to 29 counts, about ±7.5%.
The half window also does not grow in proportion to the trim code. On the
oscillator model of the blocks records its local exponent at s = 16 is about
0.7 above vref and 1.2 to 1.5 below it, so even an exact count left −8.8% at
tt, N = 15 and −14.4% at ff, N = 15 after a proportional step from 16.

The fix lengthens both trim counts to 144 cycles, which raises the difference
to 38 to 43 counts, and shortens the search counts from 24 to 16 cycles to pay
for it. The trim step is stretched by 3/2 on the upper side and shortened to
3/4 on the lower side. Lock now reads after 559 cycles (1.79 us) instead of
509. The logic bench case ``trim_count_phase`` (revision bc39529) gives the
figures below.

.. list-table:: Trim error after the fix, lowest and highest over 41 count phases
   :header-rows: 1

   * - Corner
     - N = 15
     - N = 16
     - N = 17
   * - tt
     - −0.65% to +1.30%
     - −1.74% to +3.78%
     - −5.10% to +1.57%
   * - ss
     - −4.48% to +4.97%
     - −6.71% to +2.77%
     - −7.09% to −0.09%
   * - ff
     - −7.76% to +7.12%
     - −8.01% to +7.57%
     - −8.67% to +6.35%

The aim of 8% is still missed at ff, N = 16 and 17, where the trim ends on
code 10 of the upper side. There one code moves the half window by about 7% of
its aim, so the 5-bit trim's rounding and the count's phase error together
reach beyond 8%. Longer counts do not remove it. A variant of the twin with
160-cycle trim counts (lock after 591 cycles, run in Python on the model plant)
gave −8.01% to +7.57% at ff, N = 16 and −7.57% to +6.93% at N = 17, so the
code step, not the count, now sets the worst case. The case stays in the bench
as a listed miss. At both ends of
every sweep the loop model's bandwidth stays within 13.2 to 17.6 MHz and its
peaking at or under 1.23 dB (case ``trim_worst_loop``), inside the
specification's rows.
