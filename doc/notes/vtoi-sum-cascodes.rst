V-to-I sum cascodes
===================

The sum chain's cascodes (Nsum_ref and Nsum_cascode) were gated from nbias, the rvt diode that also biases
the tails. With slvt references and a fixed cascode gate, sum_n sat at the reference's own gate-source
voltage of 127 to 196 mV at ss, while the reference and its cascode need about 100 mV each at 125 °C. The
cascode ran out at vlo and the reference at vhi (V-to-I saturation, revision d7469ce, Nsum_ref 79 mV and
Nsum_n 62 mV short at ss and trim 31).

Each attempt below was run on the saturation study's bench at tt, ss and ff (the study's functions called
on the netlist with a run folder of its own, schematic) and compared with the netlist of revision 2214210
run the same way.

.. list-table:: Least margin at ss over vlo, vref, vhi and trims 16 and 31 (mV, vds against vdsat)
   :header-rows: 1

   * - Netlist
     - Nsum_ref
     - Nsum_n
     - Nsum_copy
     - Nsum_p
     - Nsource_n
     - Nsink_p
   * - revision 2214210
     - −79
     - −62
     - −57
     - −13
     - −18
     - −58
   * - rvt references and fold, 512-fin cascodes on nbias
     - +6
     - −27
     - −24
     - −15
     - −10
     - −41
   * - as above, cascode gates on sum_n, rvt 1024-fin PMOS diode and vn copy
     - +23
     - +15
     - +17
     - +80
     - +11
     - −31
   * - as above, copies 5% wide, Ncentre 715 fins on 505 Ohm (revision 9a48246)
     - +23
     - +15
     - +17
     - +80
     - +5
     - −37
   * - copies 10% wide (revision db64a50)
     - +23
     - +15
     - +17
     - +80
     - −1
     - −42
   * - PMOS diode and vn copy at 1536 and 1677 fins (revision 3142a8d)
     - +23
     - +15
     - +17
     - +68
     - +6
     - −42

The rvt references lift sum_n by about 0.125 V. On a fixed gate the cascode's source still fell by 53 mV
from vlo to vhi while the reference's knee rose, so no single gate voltage served both ends. With its gate
on sum_n the cascode is a diode in series with the reference, and the reference's drain sits at the
threshold difference of rvt and slvt, 131 to 136 mV at ss from vlo to vhi. The sum_p diode became rvt,
because an slvt diode in weak inversion at 125 °C sits below BSIM-CMG's vdssat, and wide, so that its copy
Nsource_n keeps its knee under vdd − vn at vhi. The fold became rvt with sum_n, so its copy's drain stays
near its diode's. Ncentre lost 1% of its current to its lower drain voltage and was widened to match. A
trial with 80 nm references and vp copy raised their knee to 137 mV at ss and was not kept.

Output current
--------------

In saturation the chain gives a different ratio between the sum and the outputs. At vref and trim 16 the
former chain's copies carried 10% (vp) and 3% (vn) more than the sum at tt and 15% and 10% at ss, because
its references ran at lower drain voltages than their copies or out of saturation. With copies 5% wider
than their references the outputs matched at tt, but at ss they were 5% low and the centre frequency 0.8%
low. The blocks bench at ss (``taskset -c 4,5 signoff sim signoff/sigwren.toml blocks --corner ss``,
revision 9a48246, model on schematic measurements) then locked N = 16 and 17 above vref, the gain trim
chose codes 19, 28 and 31, and the taps peaked by 5.04 dB and vlo and vhi by 9.78 dB. The copies are now
10% wider than their references, which matches the outputs at ss.

.. list-table:: Currents at vref and trim 16 (uA, saturation bench, schematic)
   :header-rows: 1

   * - Device
     - tt, 2214210
     - tt, 3142a8d
     - ss, 2214210
     - ss, 3142a8d
     - ff, 2214210
     - ff, 3142a8d
   * - Ncentre
     - 202.6
     - 202.6
     - 164.1
     - 164.0
     - 269.8
     - 269.9
   * - Nsink_p (vp)
     - 221.1
     - 231.0
     - 184.9
     - 183.3
     - 292.8
     - 311.7
   * - Nsource_n (vn)
     - 207.0
     - 216.7
     - 176.2
     - 177.4
     - 273.9
     - 287.4

Tuning curve
------------

``taskset -c 4 python3 -m measure.deck decks/vtoi_ring.sp --corner C`` ran on both netlists (schematic).
At ff neither printed figures, because a transient's operating point fails at −40 °C (one reading on
revision 2214210, three on 9a48246).

.. list-table:: V-to-I and ring chain deck, trim 16 unless named
   :header-rows: 1

   * - Figure
     - tt, 2214210
     - tt, db64a50
     - ss, 2214210
     - ss, db64a50
   * - Band
     - 20
     - 20
     - 29
     - 29
   * - Frequency at vlo, vref, vhi (GHz)
     - 4.516, 4.928, 5.292
     - 4.595, 4.970, 5.300
     - 4.754, 5.045, 5.290
     - 4.764, 5.040, 5.265
   * - Local slope at vlo, vref, vhi (GHz/V)
     - 4.08, 3.21, 2.53
     - 3.71, 2.92, 2.26
     - 2.81, 2.36, 1.72
     - 2.74, 2.18, 1.58
   * - Slope at vref, trims 8 and 31 (GHz/V)
     - 1.62, 6.09
     - 1.47, 5.59
     - 1.20, 4.36
     - 1.10, 4.14
   * - Worst slope deviation (%)
     - 27.1
     - 27.1
     - 27.2
     - 27.6

Revision 3142a8d, which differs only in the sum diode and vn copy widths, gave at ss 4.768, 5.043 and
5.268 GHz and 2.73, 2.18 and 1.58 GHz/V at vlo, vref and vhi, and 1.10 and 4.13 GHz/V at trims 8 and 31.
At tt (revision 02efbfa, the same netlist) it gave 4.597, 4.972 and 5.301 GHz and 3.70, 2.91 and
2.26 GHz/V, and 1.47 and 5.58 GHz/V at trims 8 and 31.

The centre frequency holds within 0.9% at tt and 0.1% at ss, and the trim scale keeps its ratio (slope at
trim 31 over trim 16 of 1.90 and 1.91 at tt, 1.85 and 1.90 at ss). The slope at vref falls by 9% at tt and
7% at ss. The former chain's gain was raised by its fault: toward vhi its reference's drain fell with the
current and left saturation, which cut the reference's current and raised the copies' share. In saturation
the vp copy's share falls from 1.115 to 1.062 of the sum from vlo to vhi at tt (revision 9a48246) as vp
drops toward the copy's knee, where the former chain's share rose from 1.096 to 1.112. The vp swing from
vlo to vhi at trim 16 fell by 12% at tt and the vn swing by 2%.

Blocks bench
------------

At revision db64a50 the blocks bench at ss chose trims 19, 19 and 20 and met every row that the former
netlist meets but one, rail_bandwidth_low, at 7.71 MHz against at least 8 (N = 17 at vhi). Revision
3142a8d, with the wider sum diode and vn copy, meets it. The table compares the run of revision 29c4e25,
whose netlist is that of 3142a8d (``taskset -c 4,5 signoff sim signoff/sigwren.toml blocks --corner ss``,
model on schematic measurements), with the record of the former netlist in ``tests/cases/blocks_ss.json``
read by the same model.

.. list-table:: Blocks bench at ss
   :header-rows: 1

   * - Row
     - Former netlist
     - 29c4e25
     - Limit
   * - ring_low_ghz, ring_high_ghz
     - 1.58, 5.882
     - 1.585, 5.859
     - at most 4.6, at least 5.4
   * - bands and trims for N = 15, 16, 17
     - 28, 29, 30 and 18, 18, 20
     - 28, 29, 30 and 19, 19, 20
     -
   * - bandwidth over N (MHz)
     - 12.71 to 13.29
     - 12.55 to 13.31
     - 8 to 25
   * - peaking_db
     - 0.38
     - 0.40
     - at most 2
   * - tap_bandwidth_low_mhz, tap_bandwidth_high_mhz
     - 11.27, 13.61
     - 10.55, 14.07
     - 8 to 25
   * - tap_peaking_db
     - 0.52
     - 0.63
     - at most 2
   * - rail_bandwidth_low_mhz, rail_bandwidth_high_mhz
     - 9.30, 14.23
     - 8.55, 15.60
     - 8 to 25
   * - rail_peaking_db
     - 0.81
     - 1.25
     - at most 2
   * - lock_us
     - 1.786
     - 1.786
     - at most 2
   * - jitter_ps (V-to-I share)
     - 2.82 (1.86)
     - 2.84 (1.85)
     - at most 5, goal 2.5

At tt the same netlist (``taskset -c 4,5 signoff sim signoff/sigwren.toml blocks --corner tt``, revision
29c4e25) met every row that the bench judges there. Calibration chose bands 19, 20 and 21 and trims 15, 18
and 18 (19, 20 and 22 and 14, 16 and 14 on ``tests/cases/blocks_tt.json``). The drift taps gave 14.43 to
18.09 MHz and 0.77 dB (former netlist 14.44 to 16.92 MHz and 0.52 dB), vlo and vhi 13.62 to 19.60 MHz and
1.40 dB (13.94 to 17.31 MHz and 0.77 dB), and the ring reached 2.473 to 8.907 GHz (2.435 to 8.891 GHz). The
noise view runs at ss alone. At ff (the same command with ``--corner ff``, one worker) every row that the
bench judges there was met. Calibration chose bands 2, 5 and 7 and trims 13, 12 and 13 (3, 5 and 7 and
11, 11 and 11 on ``tests/cases/blocks_ff.json``), the drift taps gave 13.42 to 17.67 MHz and vlo and vhi
10.34 to 15.85 MHz with no peaking over 0.01 dB, and the ring reached 4.022 to 13.62 GHz (3.916 to
13.57 GHz).

Status
------

Every device of the sum chain is in saturation at tt, ss and ff, trims 16 and 31, except Nsink_p at ss and
vhi, whose drain is vp (10 mV short at trim 16, 42 mV at trim 31). The mend lies in the headroom of vp, the
vp diode's width against the ring's starving devices. The slope of the curve is 7 to 9% below the former
chain's, beyond the 1% that the curve was to keep. The blocks bench at ss meets every row that the former
netlist meets, with less room on the vlo and vhi rows (8.55 MHz against at least 8). Restoring the slope
needs gain ahead of the sum (rdeg, the pair's setting), which was not tried.

The new sum chain is not yet in the product. Its commits are in the history as revisions 9a48246 to
4612d06, and it lands with the blocks records, the drift records and a full sign-off run on it
(``vtoi_cascodes`` in ``signoff/pending``).
