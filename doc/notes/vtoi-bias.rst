V-to-I bias in the testbench
============================

The V-to-I deck drove the ibias pin from an ideal 20 uA sink at every corner. The bias mirror of that time
gave 13.6, 19.0 and 27.0 uA at ss, tt and ff, and the centre current and the gain of the block follow it, so
the ideal sink hid a spread of almost two to one. The table gives the V-to-I netlist of revision 805b448 at
trim 16, first from the ideal sink and then from the bias mirror (schematic, before junction areas).

.. list-table::
   :header-rows: 1

   * - Corner
     - Centre current, ideal 20 uA
     - Centre current, bias mirror
     - Gain, bias mirror
   * - tt
     - 50.2 uA
     - 47.8 uA
     - 121 uS
   * - ss
     - 50.2 uA
     - 36.7 uA
     - 92 uS
   * - ff
     - 51.3 uA
     - 67.7 uA
     - 161 uS

``decks/vtoi.sp`` now biases the block from the bias mirror, enabled by the same ``en`` level, on a supply
of its own so that ``power_mw`` still counts the V-to-I alone (revision 5e73109).

With that bias the deck stopped at ff on a division by zero. The linearity figure divides by the current
change across the window, which is zero at trim 0, where the block has no gain. At the other corners a
numerical residue had kept the division finite. Linearity is now taken only at trims 16 and 31, the codes
with gain (V-to-I converter, Testbenches).
