Mismatch spread
===============

With ``rvt`` devices throughout, the mismatch run of ``benches/buffer.sp`` at
ss (50 samples, with the buffer then driven by an ideal 40 ps ramp) spread the
duty cycle from 47.6% to 51.9% with a sigma of 0.83% (schematic). Runs that
varied one group of devices at a time showed that, after the fixed input
stage, the second stage (0.35%) and the output drivers (0.26%) contributed
most. Their drive-strength mismatch shifts the slower edges they produce.

Every device after the input stage was changed to ``slvt``. The higher
overdrive reduces the current change for a given threshold shift and also
shortens the edges. The same run at ss then gave 48.1% to 51.5% with a sigma
of 0.72% (schematic). Larger predrivers and output inverters (10:8 and 32:24
fins) did not reduce the spread at ss and hit a timestep-too-small failure in
the mismatch run at ff, so the 8:6 and 24:18 sizes were kept.
