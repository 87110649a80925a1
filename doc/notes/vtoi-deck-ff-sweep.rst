V-to-I deck sweep at ff
=======================

With the prescaler's present sizes the V-to-I deck printed no figures at ff (revision 2214210, schematic,
``python3 -m measure.deck decks/vtoi.sp --corner ff``). The dc sweep at trim 16 lost its operating point at
vx = 0.015 after 38 of its 71 points, with "Timestep too small" once gmin stepping and source stepping had
failed. The ring's and the prescaler's nodes were finite and smooth up to the last good point. Revision
6b92b51, whose prescaler was narrower, printed every figure at ff.

What was tried
--------------

Each change was run on the trim-16 sweep alone at ff.

.. list-table::
   :header-rows: 1

   * - Change
     - Points of 71
   * - ``itl2`` at 5000
     - 38
   * - ``abstol`` at 1e-13
     - 38
   * - ``reltol`` at 1e-4
     - none
   * - ``noopiter``
     - 16
   * - gmin at 1e-11 S
     - 65
   * - gmin at 1e-13, 1e-14, 1e-15 or 1e-16 S
     - 71

Fix and status
--------------

The deck sets gmin to 1e-14 S. At tt and ss no figure moved by more than 0.002% against the default gmin,
and at ff the deck prints every figure (revision 2481b88, schematic). The cause is numerical and was not
isolated further, and the change does not cure the other runs on this netlist. The saturation study, which
takes the deck's netlist and options, finds no operating point at ff with either gmin, at trim 31 and vref
with 1e-14 S and at trim 16 and vhi with the default (revisions 2481b88 and 2214210). At ss cold the deck's
three dc sweeps fail at their first points with either gmin.
