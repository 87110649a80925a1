Band switches too small
=======================

With 4 rvt fins per 10 fF unit the switch time constant was about 20 ps, as long as an edge of the ring. The
bank then loaded the stage only partly, and the steps between bands shrank to 0.7% at the fast end and grew
to 4.4% in the middle, so codes at the fast end were wasted (scratch band sweep of the ring at tt,
schematic, first cut).

The switches were changed to 15 slvt fins per 10 fF unit (about 5 ps), after which the steps followed the
capacitance and the largest step fell at the fast end. After junction areas were added they were narrowed
to 12 slvt fins per 12 fF (about 7.5 ps) on purpose, to trim the steps at the fast end. The half-power ring
keeps that time constant with 6 fins per 5.8 fF unit (Ring oscillator, Band bank).
