Band switches too small
=======================

With 4 rvt fins per 10 fF unit the switch time constant was about 20 ps, which is as long as an edge of the ring. The bank then loaded the stage only partly, and the steps between bands shrank to 0.7% at the fast end and grew to 4.4% in the middle, so codes at the fast end were wasted. The switches were changed to 15 slvt fins per 10 fF unit (about 5 ps). The steps now follow the capacitance, and the largest step is at the fast end as expected. The fault was seen in a scratch band sweep of the ring at tt. The final largest step is 5.1% at tt in benches/ring.sp (schematic). Once junction capacitance was added, the switches were narrowed to 12 slvt fins per 12 fF (about 7.5 ps), which trims the steps at the fast end while they still grow steadily toward it (``ring-junction-bands.rst``).
