PFD blind zone near a full period
=================================

After the keepers were added, the PFD deck at ss kept the up duty linear to 95% of the period but not to
96% (schematic, first cut). At 96% the fb edge falls so close to the next ref edge that the ref flop is
still held by the reset, or not yet rearmed, when ref rises. That ref edge is lost and the detector
settles in the fb-first regime with about 1.6% up duty.

The reset pulse was 51.5 ps wide at ss. The reset was generated from up and dn through a NAND and an
inverter, which put two gates and both output inverters into the reset loop. The arm node was recharged
through a series pair of 1-fin devices, and the keeper slowed the evaluation.

The reset is now a NOR of upbar and dnbar, the arm charge pair has 2 fins, the evaluate stack has 3 fins,
and the edge flops and the NOR use lvt devices. The early flop stays on rvt. With junction areas the reset
pulse is 27, 37 and 20 ps at tt, ss and ff (``make deck DECK=pfd CORNER=X``, revision 5738844,
schematic), and in the crossings run of revision 78196c5 the up duty at a 97% delay still lies above that
at 95% at every crossing. The fix lives in ``spice/pfd.sp`` and is described in Phase-frequency detector
(Edge flops).
