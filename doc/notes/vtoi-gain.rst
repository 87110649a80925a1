Gain trim at its end code at ss
===============================

With junction capacitance on every device the ring's own gain at the top of the table at ss fell, and with
rdeg at 8 kOhm the gain trim for N = 17 at ss reached its end code, 31, so the logic set ``cal_fail`` there
(logic bench case ``lock_17_ss`` on the blocks record of revision 961d0d5, band 30, trim 31).

rdeg is now 4.8 kOhm (revision a6ee8e1), which raises the gain at vref and trim 16 by about a quarter, to
151, 112 and 216 uS at tt, ss and ff (``decks/vtoi.sp``, revision 0ceb9f3, schematic), so the trim codes
fall by about a fifth at every corner. The sign-off run of revision c314188 calibrates N = 17 at ss to trim
20 (model).

The lower rdeg also moved the shape of the tuning curve. The expansion devices were sized against the pair
at 8 kOhm, and at 4.8 kOhm the local slope at trim 16 leaves its ±25% window (V-to-I local slope window).
The setting lives in ``spice/vtoi.sp`` and V-to-I converter (Degenerated pair).
