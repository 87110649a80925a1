Floating band capacitor plates
==============================

The first band bank placed each PMOS switch in series between the stage node and a capacitor to vss. With
every switch open (code 31) the ngspice operating point failed at tt, after gmin and source stepping,
because the open capacitor plates had no dc path. The next bank put the capacitor between the stage node and
a plate, with the PMOS switch from the plate to vdd, which keeps a closed switch fully on. With no other path
to the plate the operating point still failed at ff for code 31. Both failures were seen in a scratch deck of
the ring at tt and ff (schematic, first cut).

A resistor from every plate to vss fixed both. It is scaled inversely to the capacitor, so every open plate
settles in the same time and holds near vss, where its switch cannot clamp the plate's swing. The resistor
is now 2 MOhm per 5.8 fF unit (``spice/ring.sp``, Ring oscillator, Band bank).
