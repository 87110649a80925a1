Model-row fault
===============

The circuit fault that moves a row of the model had to fail a figure, not stop a bench, and it had to stay cheap,
because the sign-off reruns a fault's row at every corner of the row. Each slip below was tried on a patched copy
of the project with one ``signoff sim`` run of the blocks bench (schematic, model on the schematic measurements).

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Slip
     - Corner
     - Outcome
   * - R1 of the filter 120k for 12k
     - ss
     - The blocks bench stopped. The sampler's settling run saw a step of 22.8 mV, under the 33 mV it needs to
       read one. A stop is no catch.
   * - The V-to-I's degeneration 80k for 8k
     - tt
     - Caught by nothing. The converter's gain fell less than the resistor suggests, and the gain trim brought
       the bandwidth back to 12.0 to 14.0 MHz.
   * - R2 of the filter 4k for 12k
     - tt
     - The detector gain fell from 52.9 to 33.3 mV/rad and the bandwidth to 8.73 to 9.97 MHz, still above
       8 MHz.
   * - The sampler's track switch 200 nm long for 20 nm
     - tt, ss
     - The settle fraction fell to 0.34 and 0.33, and the model's peaking rose to 1.94 dB at tt and 2.87 dB at
       ss, so the peaking row fails at ss.
   * - C1 of the filter 10p for 1p
     - ss
     - The blocks bench stopped at the sampler's settling run. vrc rose ten times slower and stood 21 mV from vlo
       at the release, under the 33 mV needed.
   * - R2 of the filter 120k for 12k
     - ss
     - The same stop, 28.5 mV from vlo, although the detector runs now start vrc from the divider ratio that the
       netlist sets.
   * - C2 of the sampler 1p for 100f, copied from C1's line
     - tt, ss, ff
     - Peaking far over 2 dB, with bandwidth and lock time still met.

The switch-length slip was kept as ``tests/faults/sampler_switch_length_slip.patch``. Aimed at the peaking row it
would rerun the blocks bench at three corners, so it is aimed at the settle bench, whose row ``sample_settle``
holds the rule that one sample takes at least 70% of the step, which the peaking depends on. With the noise view
run at ss alone the blocks bench became cheap enough for a fault on a model row at every corner (384, 492 and
385 s of CPU at tt, ss and ff in the two-core CI run of revision c314188). The C2 slip is kept as
``tests/faults/sampler_hold_capacitor_slip.patch`` with ``peaking`` as its row. In the faults check of that run
the switch-length slip gave a settle fraction of 0.33 to 0.37 (0.80 to 0.83 without it) and the C2 slip a peaking
of 5.30, 5.80 and 4.31 dB at tt, ss and ff.

A detector curve scaled to a fifth of its slope (the first slip's gain, applied to the ss record in the model
alone) left the model unlocked at N = 16, and the blocks bench then stopped, because the noise view needs a lock
point. The bench now prints its other figures and leaves ``jitter_ps`` out, so the lock and jitter rows fail on
their own figures (Testbenches, Blocks bench).
