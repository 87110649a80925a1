V-to-I noise
============

Noise that enters after the sample-and-hold reaches the ring unfiltered, and the loop leaves it flat at the
ring's input up to its bandwidth, so the V-to-I's output noise from 1 MHz to beyond 14 MHz sets its share of
the jitter. In the previous netlist the output diodes had the size of one ring replica (8 fins at 50 uA),
the sum ran at half scale and was doubled at the outputs, and most mirrors worked in deep weak inversion.
A device there carries close to the full shot noise of its current, so each mirror in the chain added
about as much noise power as the output current's own shot noise, and each mirror of the half-scale sum
added twice that.

The block now works at four times the replica current. Each output diode is 32 fins and carries 190 uA at
tt, the branches that feed it are scaled with it, and the trim legs pass trim/16 of the load current, so
the sum runs at full scale and no mirror gains up. The ring sees the same gate voltages and so the same
current, while the noise power at its starving devices falls about as the inverse of the branch current.
The input diode that takes ibias, with its two copies, is slvt at 60 nm instead of rvt at 40 nm. At the same
source-gate voltage it runs at a higher overdrive, which lowers its noise, and it passes a little less of
the bias mirror's noise on. The centre current and the gain at vref stay close to their former values,
although the gain at ff rose by 9% (see the table below).

Results
-------

Output noise current at the ring replicas, ``benches/vtoi.sp`` at trim 16 and vhold = vref, biased from the
bias block (schematic). The previous netlist ran in ``build/vtoi/before/vtoi_CORNER`` and the present one in
``build/vtoi/vtoi_CORNER``. Flicker noise in every figure comes from the BSIM-CMG model's default noise
parameters, since the PDK's model cards set none.

.. list-table::
   :header-rows: 1

   * - Corner, output
     - 10 kHz, before
     - 10 kHz, after
     - 1 MHz, before
     - 1 MHz, after
     - 10 MHz, before
     - 10 MHz, after
   * - ss, vn
     - 47.9 pA/√Hz
     - 36.4 pA/√Hz
     - 12.8 pA/√Hz
     - 7.55 pA/√Hz
     - 12.0 pA/√Hz
     - 6.74 pA/√Hz
   * - ss, vp
     - 45.5 pA/√Hz
     - 34.9 pA/√Hz
     - 11.6 pA/√Hz
     - 7.11 pA/√Hz
     - 10.8 pA/√Hz
     - 6.32 pA/√Hz
   * - tt, vn
     - 58.9 pA/√Hz
     - 47.2 pA/√Hz
     - 14.7 pA/√Hz
     - 9.03 pA/√Hz
     - 13.6 pA/√Hz
     - 7.88 pA/√Hz
   * - ff, vn
     - 71.2 pA/√Hz
     - 58.8 pA/√Hz
     - 17.2 pA/√Hz
     - 10.8 pA/√Hz
     - 15.9 pA/√Hz
     - 9.30 pA/√Hz

The same benches give these operating figures at trim 16:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (tt / ss / ff)
     - After (tt / ss / ff)
   * - Centre current
     - 47.8 / 36.7 / 67.7 uA
     - 48.0 / 36.2 / 68.6 uA
   * - Gain at vref
     - 121 / 92 / 161 uS
     - 120 / 90 / 175 uS
   * - Block power
     - 0.17 / 0.12 / 0.25 mW
     - 0.86 / 0.60 / 1.29 mW

With the bias mirror (0.014 mW at tt) the V-to-I and bias draw 0.87 mW at tt. The larger devices do not
slow the start-up: after en rises the replica current is within 1% of its final value in 0.5 ns at ss and
0.3 ns at ff (a transient of the same circuit, ``build/vtoi/probe/startup_CORNER``, schematic).

Split by source
---------------

A .noise run of the same circuit with a summary per device (``build/vtoi/probe``, contrib decks) splits the
vn figure at ss into the V-to-I's own devices, the bias block, and the bench's replica of the ring's
starving device, whose own noise belongs to the ring:

.. list-table::
   :header-rows: 1

   * - Source
     - 1 MHz, before
     - 1 MHz, after
     - 10 MHz, before
     - 10 MHz, after
   * - V-to-I devices
     - 11.3 pA/√Hz
     - 5.15 pA/√Hz
     - 10.8 pA/√Hz
     - 4.65 pA/√Hz
   * - Bias block
     - 5.27 pA/√Hz
     - 4.63 pA/√Hz
     - 4.81 pA/√Hz
     - 4.24 pA/√Hz
   * - Replica
     - 3.02 pA/√Hz
     - 2.99 pA/√Hz
     - 2.42 pA/√Hz
     - 2.41 pA/√Hz

The V-to-I's own noise amplitude fell to 0.43 to 0.46 of its former value across 1 to 10 MHz. Scaled from
the earlier estimate of 2.4 ps (1 to 100 MHz at a 14 MHz loop bandwidth, ss), its share is about 1.1 ps,
and the bias mirror's share through this block falls from 1.2 ps to about 1.05 ps. Both are scalings of that
estimate, not results of the noise model.

The largest single source left is the bias mirror's output device (3.2 pA/√Hz at 10 MHz at ss). The V-to-I
passes the bias current's relative noise on to the centre current unchanged. Filtering it inside the block
would need a capacitance on ibias large enough to put the diode's pole below 1 MHz, tens of picofarads,
which would also slow the start-up beyond the bias settle step. Of the V-to-I's own devices, the input diode
(2.1 pA/√Hz at 10 MHz, 2.8 pA/√Hz at 1 MHz) and the four devices of the vn path's sum chain (1.4 pA/√Hz
each) lead.
