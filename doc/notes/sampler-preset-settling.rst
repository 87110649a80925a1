Sampler preset settling
=======================

The preset switches were first 2-fin devices: an rvt nmos to vlo, an lvt nmos to vref and an rvt pmos to
vhi. At ss the sampler deck needed 6.4 ns to bring vhold within 1 mV of the vlo tap after a preset from
vhi, and 5.7 ns and 4.9 ns for the vhi and vref presets (schematic, first cut). The vlo switch slewed C2
in saturation for most of the step, and the vref switch has only half of VDD as gate drive at mid rail.

All three switches now have 4 fins, and the vref switch is slvt. The sampler deck then gave 3.0 ns at ss
and 1.8 ns at tt for the slowest preset (schematic, revision cf2546a, before junction areas). The switches
are in ``spice/sampler.sp`` and Sample-and-hold (Presets), and the crossing figures in Sample-and-hold
(Results).
