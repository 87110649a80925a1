Benches that broke on the re-sized circuits
===========================================

Once every device carried junction terms and the blocks were re-sized, four benches and test inputs failed,
each for a reason of its own.

The blocks bench stopped at ss with fewer than two edges in a band window, because bands 10 to 15 ran at 2.2 to
2.8 GHz (noise view's blocks run of revision 460755d, schematic). Its windows assumed frequencies spaced evenly in
log from band 0 to band 31, while the bank adds capacitance linearly with the code, so the middle bands run slower
than that line. The windows are now sized from a bank linear in capacitance (``slowest_band_hz`` in
``measure/runs.py``), with a test of a ring 5% under the expected floor (Testbenches, Blocks bench).

The three fault patches of the sampler and the buffer no longer applied, because the device lines that they edit
now carry junction terms, so the faults check gave errors (CI run of revision 961d0d5). The patches in
``tests/faults/`` were made again from the present lines, with the slip unchanged.

The logic case ``drift_override`` overrode band 19, the band that calibration chose at tt on the former table. On
the new table that band locks past the upper tap, so step pending never cleared (CI run of revision 961d0d5).
The case now overrides the band that calibration keeps on the record (Testbenches, Logic bench).

With the hold capacitor planted at 1 pF, the held node hardly rises during power-up, so the noise view's lock
voltage lay beyond its two hold probes and the blocks bench stopped at ss. The fault's row then had no value there
and was not caught (two-core CI run of revision 0ceb9f3). The view now runs a third probe on the line of the first
two and keeps the nearer one (Noise view, Held node at the lock voltage), and the check that the held node sits
within 2 mV of the lock voltage is unchanged.
