V-to-I bias in the testbench
============================

The V-to-I testbench drove the ibias pin from an ideal 20 uA sink at every corner. The bias mirror gives
13.6, 19.0 and 27.0 uA at ss, tt and ff, and the centre current and the gain of the block follow it, so the
ideal sink hid a spread of almost two to one. ``benches/vtoi.sp`` now biases the block from the bias block,
enabled by the same ``en`` level, on a supply of its own so that ``power_mw`` still counts the V-to-I alone.

With the previous netlist the bench read the following at trim 16 (schematic). The ideal-bias figures are
from the former bench (``build/vtoi/before/ideal_CORNER``) and the others from the present one
(``build/vtoi/before/vtoi_CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Centre current, ideal 20 uA
     - Centre current, bias block
     - Gain, bias block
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

At ff the bench then stopped on a division by zero. The linearity figure divides by the current change
across the window, which is zero at trim 0, where the block has no gain. At the other corners a numerical
residue had kept the division finite. Linearity is now taken only at codes with gain (16 and 31), which
are the only codes it is printed for.
