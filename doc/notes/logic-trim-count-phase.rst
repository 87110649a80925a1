Gain trim error over the count phase
====================================

The gain trim measured the lock-side half window over two 96-cycle counts and scaled the trim code in
proportion. Swept over the count phase, by scaling every band by 0.990 to 1.010 in 41 steps, the trimmed half
window missed its aim of 27N fref/384 by the amounts below (twin of revision 777b609 driving the model plant in
Python on the blocks records).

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

There were two causes. The difference of two counts of about 384 carries up to two counts of phase error on a
difference of 25 to 29 counts, about ±7.5%. The half window also does not grow in proportion to the trim code. On
the oscillator model of the blocks records its local exponent at s = 16 is about 0.7 above vref and 1.2 to 1.5
below it, so even an exact count left −8.8% at tt, N = 15 and −14.4% at ff, N = 15 after a proportional step
from 16.

The fix lengthens both trim counts to 144 cycles, which raises the difference to 38 to 43 counts, and shortens
the search counts from 24 to 16 cycles to pay for it, so lock now reads after 559 cycles instead of 509. The trim
step is shortened to 3/4 on the lower side and stretched on the upper side (Calibration logic, Gain trim).

A first version stretched every upper-side step by 3/2. It left −8.01% at ff, N = 16 and −8.67% at N = 17 (logic
bench, revision 97fbf60), both on trim 10 after a step down from 16. A twin with 160-cycle counts, run in Python
on the model plant, gave the same −8.01% at N = 16, so the count was not the cause. A straight step toward a half
window that grows as s^0.7 needs a factor of about 1.36 for a fall of a quarter and about 1.5 for a rise of a
third, and 3/2 overshot the fall. The upper-side step is now stretched by 11/8 when it lowers the code and by 3/2
when it raises it. The logic bench case ``trim_count_phase`` (revision 520fa28) gives the figures below.

.. list-table:: Trim error after the fix, lowest and highest over 41 count phases
   :header-rows: 1

   * - Corner
     - N = 15
     - N = 16
     - N = 17
   * - tt
     - −0.65% to +1.30%
     - −1.74% to +3.78%
     - −0.37% to +4.29%
   * - ss
     - −4.48% to +4.97%
     - −6.71% to +2.77%
     - −7.09% to −0.09%
   * - ff
     - −6.46% to +7.12%
     - −5.12% to +7.57%
     - −5.22% to +6.35%

At both ends of every sweep the loop model's bandwidth lies between 13.24 and 17.63 MHz and its peaking is at
most 1.23 dB (case ``trim_worst_loop``), inside the specification's rows.
