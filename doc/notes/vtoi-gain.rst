V-to-I gain
===========

The degeneration resistor was first set to 8 kOhm from a bench of the pair on its own, which gave 123 uS for the drain current difference at tt.
In the full block the output copies run at higher drain voltages than their references, so the gain past the pair is above one.
In the schematic, benches/vtoi.sp then gave 170 uS at trim 16 at tt, against the 120 uS that was wanted.

The resistor became the subcircuit parameter rdeg with a default of 13 kOhm, which gave 122 uS at tt.
The pair is only moderately degenerated, so the transconductance still follows the corner (92 uS at ss and 156 uS at ff, with an ideal 20 uA bias).
The fine-range gain is retuned through rdeg.
Since the pair was scaled up for noise and given expansion devices, rdeg is 8 kOhm, which holds the gain at vref and trim 16 at 120 uS at tt (see the notes on V-to-I noise and the V-to-I tuning curve).

With junction capacitance on every device the ring's own gain at the top of the table at ss fell, and the
gain trim for N = 17 at ss reached its end code, 31, so the logic set cal_fail there (logic bench case
lock_17_ss, on the blocks record of revision 961d0d5: band 30, trim 31). rdeg is now 4.8 kOhm, which raises
the gain at vref and trim 16 by about a quarter, to 151 / 112 / 216 uS at tt / ss / ff (``benches/vtoi.sp``,
schematic), so the trim codes fall by about a fifth at every corner.

The lower rdeg also moved the shape of the tuning curve. The expansion devices were sized against the pair at
8 kOhm, and at 4.8 kOhm they no longer offset the ring's compression toward vhi, so the local slope at trim 16
departs from its value at vref by 27, 27 and 35% at tt, ss and ff (``benches/vtoi_ring.sp``, revision
0ceb9f3), against 13, 12 and 19% before. The loop model takes the measured curve, and bandwidth and peaking
still meet their rows. Resizing the expansion devices to the new pair is open in ``signoff/pending``.
