Prescaler mc window with junction capacitance
=============================================

Junction areas and perimeters on every device (BSIM-CMG's default coefficients) shortened the prescaler's
mc window below its limit of 1.5 clk cycles at the top frequency. The prescaler deck gave 1.49 cycles at tt
and 1.43 at ss, against 1.59 and 1.55 before the junction terms (``make deck DECK=prescaler CORNER=X``,
schematic, revision 339fb4d).

The fixed 80 nm of perimeter gives a 2-fin drain about 0.07 fF, so a node with two or three drains
carries about as much junction as wire load. The window is two clk periods less the clk-to-out delay and
the setup of the first stage, and both grew. The clk-to-out delay at ss went from 50.2 to 60.5 ps. A
waveform dump of the same deck at ss, 6.5 GHz and mc low (schematic, revision 339fb4d) splits it into
14.8 ps from clk to b1, 14.6 ps from b1 to q1, 12.8 ps from q1 to q1b and 18.0 ps from q1b to out.

The devices on the path of the rising out edge were widened (nn4 and nn5 to 3 fins, np6 and nn13 to 4,
np12 to 6), and so were the two upper devices of the three-high pull-up that a falling mc must charge
through (np2 and np3 to 4 fins). Only nn5 adds clk load. At revision 886223b the same deck gives 1.62
cycles at tt, 1.57 at ss and 1.68 at ff (schematic). np2, np3, np6, nn13 and np12 were
widened again later for the doubled junction estimate (note "Prescaler mc window with the junction estimate
doubled"), and the present sizes are in TSPC 2/3 prescaler (Sizing).
