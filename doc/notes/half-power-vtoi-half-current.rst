Half-power ring with the V-to-I at half current
===============================================

The half-power ring (625-fin starving devices, 160-fin inverters, 39 fF fixed load, 5.8 fF bank unit) needs
half the starving current at the same vn and vp. The V-to-I converter was kept in its topology, with the same
input pair, expansion devices and degeneration, so the curve of the output current against vhold keeps its
shape at every trim code, and every branch after the pair was scaled to half its current:

- output diodes Nout_p and Nout_n from 32 to 16 fins, and their copies Nsink_p and Nsource_n to half width;
- Ncentre from 708 fins on 510 Ohm to 354 fins on 1.02 kOhm, and Nbias_copy and the nbias diode to 128 fins;
- trim legs of 4 to 64 fins against the unchanged 128-fin load diodes, so the bank passes trim/32 of the
  drain current, with switches as wide as their legs;
- the fold, Nsum_n, Nsum_copy and Nsink_p as 128-fin rvt devices, Nsum_p and Nsource_n as 256-fin slvt
  devices, and the two cascodes (Nsum_ref and Nsum_cascode) at 512 fins.

The rvt sum references lift sum_n by about 0.13 V, which gives Nsum_ref the drain voltage it lacked at ss,
and the wide cascodes lift sum_ref, which gives it back to Nsum_n. The fold had to become rvt as well. With an
slvt fold its copy sat 0.13 V higher than its diode and took 10% more current at ss, and the centre current
then moved by 6% from trim 0 to trim 31. Ncentre is at 354 fins on 1.02 kOhm (revisions 4ff383c and
3eb754a, equal netlists). Its centre current in an 8-fin ring replica is 49.3 uA at tt and 41.0 uA at ss,
against 50.3 and 42.4 uA for the full-current block, because the former sum reference ran below saturation
and inflated its copies.

Operating points
----------------

The block's operating points on the bias mirror (8-fin ring replicas, vlo, vref and vhi, trims 0, 16 and 31)
give 0.971 mA from the supply at tt for the V-to-I and the bias block together, or 0.68 mW, against
0.90 mW for the full-current block. The drain voltages are tabulated in V-to-I converter (Drain voltages) at revision
0d45626. At trim 16 every device but Nsink_p keeps its saturation voltage at every corner. The
least margins are 3 mV for the unchanged tail Ntail1 at vlo at tt and 5 mV for Nsum_n at vhi at ss. Nsink_p is 8 mV short at vhi at ss, against 18 mV short for the
full-current block, because its drain is vp. At trim 31 and vhi at ss the sum reference is 11 mV short and
Nsink_p 44 mV.

The aim of about 0.5 mW for the V-to-I and bias is not met. Of the 0.971 mA, the bias block's reference
branch takes 76 uA and the input pair with its expansion devices 171 uA, which this attempt keeps so that the
curve keeps its shape.

Blocks bench
------------

The blocks bench ran at ss on revision 4ff383c (``taskset -c 4,5 signoff sim signoff/sigwren.toml blocks
--corner ss``, schematic, model rows from the loop model on schematic measurements). The ring rows hold:
1.618 GHz at the bottom, 5.981 GHz for band 31 at vhi and 150 MHz of band overlap. Calibration chose bands 27,
29 and 30 and trims 27, 18 and 19 for N = 15, 16 and 17, against trims 18, 18 and 20 on the product. N = 16 and
17 hold every row. N = 15 locks 24 mV above vref, where the gain trim reads the upper half window, and its
code of 27 gives 4.96 GHz/V at the lower drift tap and 6.60 GHz/V at vlo.

.. list-table:: Blocks bench at ss, revision 4ff383c, against the product (README results, revision 8ec26f2)
   :header-rows: 1

   * - Row
     - This netlist
     - Product
     - Limit
   * - tap_peaking_db
     - 3.21
     - 0.52
     - at most 2
   * - tap_bandwidth_low_mhz, tap_bandwidth_high_mhz
     - 10.77, 21.54
     - 11.27, 13.61
     - 8 to 25
   * - rail_peaking_db
     - 6.01
     - 0.81
     - at most 2
   * - rail_bandwidth_low_mhz, rail_bandwidth_high_mhz
     - 8.85, 25.61
     - 9.30, 14.23
     - 8 to 25
   * - bandwidth, lowest and highest over N (MHz)
     - 13.57, 15.68
     - 12.71, 13.29
     - 8 to 25
   * - peaking_db
     - 0.82
     - 0.38
     - at most 2
   * - lock_us
     - 1.786
     - 1.786
     - at most 2
   * - jitter_ps
     - 3.83
     - 2.83
     - at most 5, goal 2.5

The jitter splits into 2.73 ps from the V-to-I, 2.20 ps from the bias mirror, 0.98 ps from the sampler, 0.87 ps
from the ring, 0.56 ps from vref and 0.55 ps from the filter. At the lock point of N = 16 the ring's gate
sensitivities are 3.78 and −4.09 GHz/V against 3.04 and −3.31 GHz/V on the product. That takes the bias
share from 1.69 to 2.20 ps and accounts for a factor of about 1.25 in the V-to-I's rise from 1.86 to 2.73 ps.
The V-to-I's own output noise rose by 1.29 in power, not the
factor of two of half the current at the same gm/id, because the rvt references run at a lower gm/id. With
the V-to-I share removed entirely the total would still be 2.67 ps, so the 2.5 ps goal cannot be reached
from within the V-to-I.

A second attempt restored the full-current block's centre current, with Ncentre at 364 fins on 990 Ohm
(revision 7fcc842, 50.7 uA at tt and 42.0 uA at ss in the replica). The blocks bench at ss chose trims 30, 18
and 30, since N = 17 now also locked above vref, and gave 3.73 dB at the drift taps and 7.19 dB at vlo, with
jitter 3.92 ps. That attempt was reverted.

At tt the blocks bench (same command with ``--corner tt``, revision 3eb754a, the same netlist) met every row
it judges there. Calibration chose bands 18, 20 and 21 and trims 15, 14 and 16 for N = 15, 16 and 17. The
drift taps gave 14.36 to 16.82 MHz and 0.50 dB (product 14.44 to 16.92 MHz and 0.52 dB), vlo and vhi 13.70 to
17.23 MHz and 0.75 dB (product 13.94 to 17.31 MHz and 0.77 dB), and the local slope at trim 16 was 3.99, 3.27
and 2.53 GHz/V at vlo, vref and vhi. The noise view runs at ss alone.

At ff (revision 0d45626, the same netlist) every row the bench judges there was met. Calibration
chose bands 1, 4 and 7 and trims 11, 11 and 12. Band 0 at vlo gave 4.020 GHz, the drift taps 13.18 to
18.66 MHz and 0.02 dB, and vlo and vhi 9.75 to 17.03 MHz and 0 dB.

Loop bench
----------

The loop bench at tt (``taskset -c 4,5 signoff sim signoff/sigwren.toml loop --corner tt``, revision 4ff383c,
schematic, transistor hold run) gave 1.807 mW for the locked PLL and 2.018 mW with the routed logic, against
3.317 and 3.528 mW for the product, so the power goal of 2.5 mW is met with 0.48 mW to spare. The loop
locked on transistors with trim 14 in band 20, the reference spur was −63.5 dBc and the model agreed with the
step run to 5.1%.

Status
------

The drift-tap and rail rows fail at ss for the reason of the earlier half-power trial. Wherever a ratio locks
above vref at ss, the gain trim's upper-side step factor sets a code near the top of the scale, and at that
code the current swing carries the starved ring at vlo into its steep region. Which ratios lock above vref
depends on the band positions and on the centre current to within a few percent, so scaling the centre
current moves the failure between ratios without removing it. The mend lies in the gain trim, which must take
its slope at the lock side with no fitted factor (``trim_at_taps`` in ``signoff/pending``), and not in the
V-to-I. The jitter at ss is 3.83 ps, a full picosecond above the product's 2.83 ps, with the bias mirror's
share alone at 2.20 ps.

The trial was not kept. Its commits are in the history as revisions 4ff383c to 65fce03, and the product's
ring and V-to-I are unchanged. It stands as the third of three recorded attempts at the power goal
(``ring_half_power`` in ``signoff/pending``).
