V-to-I tail at ss cold
======================

At ss devices, 0.665 V and -40 °C the tail of the degenerated pair leaves saturation at the bottom of the
window. With vhold at vlo, s1 sits at 44 mV, and the tail carries 0.81 of its current at vref (operating
point of ``benches/vtoi.sp`` at trim 16, schematic, revision 339fb4d). The transfer therefore compresses
toward vlo at that crossing. The sign-off corners are not affected, since ss runs at 125 °C.

Three changes were run, none of them kept:

.. list-table::
   :header-rows: 1

   * - Change
     - s1 at vlo
     - Tail current at vlo over its value at vref
   * - none
     - 44 mV
     - 0.81
   * - input pair at 512 fins
     - 57 mV
     - 0.86
   * - input pair at 1024 fins
     - 71 mV
     - 0.89
   * - input pair at 512 fins, lvt tails and nbias diode
     - 57 mV
     - 0.86

A wider pair lowers its gate-source voltage only by n·UT·ln 2 a doubling and adds its gate to the held
node, while the 40 nm tail still draws more current as its drain rises well past 3·UT. The lvt tails also
squeezed vp to 74 mV at vhi. The case stays open in ``signoff/pending``.
