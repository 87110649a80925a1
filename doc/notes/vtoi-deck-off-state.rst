V-to-I deck with the block disabled
===================================

At ff, -40 °C, 0.735 V with slow passives (rfactor 1.2, cfactor 1.1) the V-to-I deck printed no figures,
because the last of its ten analyses, the operating point with ``en`` low, failed. Dynamic gmin stepping,
true gmin stepping and source stepping all failed, and the log showed NaN on every node
(``decks/vtoi.sp``, revision 6708e24, schematic). The same operating point solved with the ring's gates
loaded by nothing, and it solved or failed on the full deck from one netlist to the next (the netlist of
revision 6708e24 failed with a zero guess and solved from a guess at the ring's balance point, while the
10-fin trim legs failed from both).

With the block disabled, vn is pulled to vss and vp to vdd, so both starving devices of every ring stage
are off. The stage outputs and the foot and head nodes are then held only by leakage, which at ff and
-40 °C is too small for Newton to find its way. The circuit is not at fault, since a disabled ring may
float.

The disabled operating point now runs with ``option rshunt=1e12``, set just before it, so that every
other analysis of the deck is unchanged. The shunts add under 1 pA a node to ``off_supply_na``. The deck
then gives its figures at tt, ss, ff and all four crossings (revision 7a73074).
