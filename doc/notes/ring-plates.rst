Floating band capacitor plates
==============================

The first band bank placed each PMOS switch in series between the stage node and a capacitor to vss. With every switch open (code 31) the ngspice operating point failed at tt, after gmin and source stepping, because the open capacitor plates had no dc path. The next bank put the capacitor between the stage node and a plate, with the PMOS switch from the plate to vdd, which keeps the switch fully on when it is closed. Without any other path to the plate the operating point still failed at ff for code 31. A resistor from every plate to vss fixed both. It is scaled inversely to the capacitor (1 Mohm per 10 fF), so every open plate settles in about 10 ns and holds near vss, where its switch cannot clamp the plate swing. Both failures were seen in a scratch deck of the ring at tt and ff. A band step from code 15 to 16 and back in a step deck built from benches/ring.sp at tt settled within 0.02% in the first 2 ns (schematic).
