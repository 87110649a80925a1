PFD blind zone near a full period
=================================

After the keepers were added, benches/pfd.sp at ss kept the up duty linear to
95% of the period but not to 96%. At 96% the fb edge falls so close to the
next ref edge that the ref flop is still held by the reset, or not yet
rearmed, when ref rises. That ref edge is lost and the detector settles in the
fb-first regime with about 1.6% up duty.

The reset was generated from up and dn through a NAND and an inverter, which
put two gates and both output inverters into the reset loop. The arm node was
recharged through a series pair of 1-fin devices, and the keeper slowed the
evaluation. The reset pulse was 51.5 ps wide at ss.

The reset is now a NOR of upbar and dnbar, the arm charge pair has 2 fins,
the evaluate stack has 3 fins, and the edge flops and the NOR use lvt devices.
The early flop stays on rvt. In the schematic the reset pulse is now 21 ps at
tt, 28 ps at ss and 16 ps at ff, and the up duty stays linear to 98% at tt
and ff and to 97% at ss.
