Sampler window width
====================

The first delay line of the sampler used rvt inverters of 1 fin at 40 nm, each loaded by 6 fF. The
sampler bench gave a 485 ps window at tt, and a transient of the pulse generator alone gave 803 ps
at ss and 286 ps at ff (schematic). The window was too wide at every corner, and at ss it held the
switch closed across much of the rising ramp of vrc.

The long-channel rvt stages lose more drive from ff to ss than the slvt track switch does, so the
window grew faster than the switch time constant. The stages were changed to slvt inverters of
1 fin at 20 nm, the flavour of the switch, with 7.5 fF on each stage. The sampler bench now gives
190, 290 and 442 ps at ff, tt and ss (schematic).
