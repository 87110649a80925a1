Window comparator hysteresis from the latch load
================================================

The first window block drove its decision latches straight from the comparators' outputs. The upper
comparator fed a nand latch and the lower one a nor latch, each output into one gate of the latch. With
vhold swept up at about 8 mV a cycle, the upper comparator still decided low with vhold 5.3 mV above its
tap and only turned at 10 mV (window deck with a steeper sweep, tt, schematic, 2-fin comparators). Its
outputs showed the tap side falling first, so the comparator itself had been pulled.

Each output of the comparator carried a 1-fin latch device and a 1-fin load, so the gate that it drove was
a large part of its capacitance. The input capacitance of a nand or nor gate depends on the state of its
other input, which is the latch's own output. The latch's state therefore unbalanced the two outputs in
favour of the decision already held, which acts as hysteresis.

Each output now drives a minimum inverter, and the inverters drive the latch (a nor latch above and a nand
latch below), so the load on both outputs is the same whatever the latch holds. With vhold held 0.5 mV
past either tap, from either side, every comparator then decided correctly (probe deck with vhold stepped
through 10 kΩ on 100 fF, tt, schematic, 2-fin comparators). The inverters are in ``spice/window.sp`` and
Window comparators (Comparators), and the hysteresis of the present block in Window comparators
(Results).
