Band table out of reach under mismatch
======================================

The ring's free-running frequency follows the V-to-I's centre current, which every band shares, so threshold
mismatch in the bias mirror and the V-to-I moves the whole band table at once. Band 0 at vlo at ff, the
slowest the table runs on fast parts, must stay at or under 4.6875 GHz on the worst part, and band 31 at vhi
at ss at or over 5.3125 GHz. The reach bench (``benches/reach.py``, schematic, delvtrand of 25 mV/√nfin on
every device of the bias, V-to-I and ring, seeds 101 to 116, trim 16) judges both.

With the 8-fin bias mirror, 30 seeds at ff had moved band 0 at vlo from 3.92 to 5.26 GHz against 4.54 GHz
nominal. A 64-fin output device at 160 nm with a 4:1 mirror, and a 64-fin input copy in the V-to-I, still
gave 8.0% one sigma and 4.93 GHz on the worst seed (revision 89ae17f, junction areas on every device). Runs
with mismatch on one block at a time showed the bias at 4.5%, the V-to-I at 6.7% and the ring at 0.4%. The
V-to-I's mirrors run in deep weak inversion, where gm/id is near 38/V at -40 °C, so even 512-fin devices
pass several percent of current error on at every mirror stage.

The bias mirror now uses a 256-fin output device and a 1024-fin diode at 640 nm (gm/id near 16/V), which
brought its share to 1.3%. The V-to-I's input copy (Nbias, Nbias_copy and Ncentre) carries 100 mV of source
degeneration, which took its share from 6.7% to 4.9% (the copy's gates later went back to 40 nm for a faster
start, with the same spread). The sum chain and the fold could not take the same
degeneration, because their headroom at vhi and trim 31 is already used at ss. Together the spread fell to
5.9% one sigma at ff, and band 0 at vlo reached 4.65 GHz on seed 108 against 4.24 GHz nominal (revision
339fb4d, before the bands were placed again). At ss the spread is 0.8%, because the devices run hotter and at
the top of the window, so the ff end binds and the bands are placed for it.

The bands were then placed again for the worst seed: an 84 fF fixed load and a 12 fF unit with 12-fin switches
per unit. The reach bench then gave 4.39 GHz for band 0 at vlo at ff on seed 108 against 4.08 GHz nominal (5.5%
one sigma), under 4.6875 GHz by 6.3%, and 5.68 GHz for band 31 at vhi at ss on seed 107 against 5.78 GHz
nominal (0.9%), over 5.3125 GHz by 6.9% (revisions 5738844 at ff and b8215e8 at ss, schematic). The figures of
the sign-off run are in the datasheet.
