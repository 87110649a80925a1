Sampler window width
====================

The first delay line of the sampler used rvt inverters of 1 fin at 40 nm, each loaded by 6 fF. The sampler
deck gave a 485 ps window at tt, and a transient of the pulse generator alone gave 803 ps at ss and 286 ps
at ff (schematic, first cut). The window was too wide at every corner, and at ss it held the switch
closed across much of the rising ramp of vrc.

The long-channel rvt stages lose more drive from ff to ss than the slvt track switch does, so the window
grew faster than the switch's time constant. The stages were changed to slvt inverters of 1 fin at 20 nm,
the flavour of the switch, with 7.5 fF on each stage. With junction areas the sampler deck gives 195, 299
and 456 ps at ff, tt and ss (``make deck DECK=sampler CORNER=X``, revision 5738844, schematic). The delay
line is in ``spice/sampler.sp`` and Sample-and-hold (Sample window).
