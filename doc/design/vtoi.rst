V-to-I converter
================

The V-to-I converter (``spice/vtoi.sp``) turns the held voltage into the ring's starving bias. A
degenerated NMOS pair compares vhold with vref, and its current difference, scaled by the trim code, is
added to a centre current copied from the bias mirror. The sum drives two output diodes, an rvt NMOS on vn
and an rvt PMOS on vp, which the ring's starving devices mirror. At vhold = vref the output is the centre
current alone, so the trim scales the gain without moving the centre frequency of a band.

Ports
-----

======================  =========  ==================================================
Port                    Direction  Function
======================  =========  ==================================================
vhold                   input      held voltage from the sample-and-hold
vref                    input      reference tap of the ladder
trim0 ... trim4         input      gain scale trim/16, LSB first, 16 is mid-scale
ibias                   input      bias current from the bias mirror
en                      input      enable, high to run
vn                      output     NMOS starving gate of the ring
vp                      output     PMOS starving gate of the ring
vdd, vss                supply
======================  =========  ==================================================

The subcircuit parameter ``rdeg`` (4.8 kOhm by default) is the pair's degeneration resistor.

Input copy
----------

ibias enters a 64-fin slvt PMOS diode (Nbias). Its copies Nbias_copy (256 fins) and Ncentre (715 fins) feed
the nbias diode, which biases the tails, and the centre current into sum_n. All three devices are 40 nm and
carry 100 mV of source degeneration at 19.5 uA of bias (5.1 kOhm, 1.28 kOhm and 505 Ohm). Ncentre is about
eleven times the input diode and carries 203 uA at tt (V-to-I deck, revision d7469ce, schematic).

The centre current sets every band of the ring, so this mirror is sized for matching. With 64 fins or more
each device's threshold spread is about 3 mV one sigma, and the degeneration cuts the current error of the
bare weak-inversion mirror, whose gm/id is near 38/V at -40 °C, by about three. The sum chain and the fold
carry no degeneration, because their headroom at vhi and trim 31 is already used at ss. The gates are kept
at 40 nm, because their capacitance on ibias sets how fast the centre current settles after enable (V-to-I
start-up after the input copy grew).

Degenerated pair
----------------

The inputs are two 256-fin slvt NMOS at 20 nm (Nin1 on vhold, Nin2 on vref), each on its own 256-fin rvt
tail at 40 nm gated by nbias, with rdeg between the two sources. Each drain has a 128-fin slvt PMOS load
diode. The inputs are wide to hold the sources up at vlo. With 128 fins, an intermediate size in the work of
revision 5e73109, the input's gate-source voltage at vlo at ff pulled the sources down to about 60 mV, the tail neared the edge of saturation, and the pair's own
slope rose at the bottom of the window, where the ring is already steepest.

The pair is only moderately degenerated, so its transconductance follows the corner. rdeg is the gain
setting of the block. At 4.8 kOhm the gain at vref and trim 16 is about a quarter higher than at the former
8 kOhm, and the trim codes at lock fall by about a fifth at every corner, which keeps the trim for N = 17 at
ss off its end code (Gain trim at its end code at ss).

Expansion devices
-----------------

The ring's frequency compresses with its starving current. The starving devices are wide, so at high
current they leave the stage delay to the inverter, while at low current they set it. Through a linear
V-to-I the local slope of a band fell by more than three to one across the fine window, and the worst
departure from the slope at vref was 106, 74 and 138% at tt, ss and ff (vtoi and ring chain deck on the
netlist of revision 805b448, schematic, before junction areas).

Each input of the pair therefore has an undegenerated rvt NMOS beside it (Nexp1 and Nexp2, 11 fins, 40 nm),
with its gate on the same input and its drain on the same load diode. Its current rises close to
exponentially below vref and more slowly above, so the difference of the two sides grows faster toward vhi
and the transfer expands where the ring compresses. The added term is zero at vhold = vref and passes the
trim legs together with the linear part, so the centre frequency stays independent of the trim code.

The expansion devices draw current from vhold whether the block runs or not, so each has a 16-fin slvt
enable switch in its source. Without the switches the disabled block drew 39.8 uA at tt, and with them
1.0 uA (``off_supply_na`` of ``decks/vtoi.sp``, revision 5e73109, schematic). The deck loaded by the ring reads 1.57 uA at
tt, 33.3 uA at ss and 0.088 uA at ff (revisions d7469ce and 6b92b51, schematic). Leakage does not order the
corners that way, so that reading is open (``vtoi_off_current`` in ``signoff/pending``).

The expansion devices were sized against the pair at 8 kOhm. At 4.8 kOhm they no longer offset the ring's
compression toward vhi, and the local slope at trim 16 leaves the ±25% window (Results). This is open in
``signoff/pending`` (V-to-I local slope window). The expansion depends on vhold − vref alone, while the
ring's compression depends on the current, so the match holds only near trim 16, and the loop model takes
the measured curve at the trim code in use.

Trim and sum
------------

Five PMOS legs mirror each load diode (8, 16, 32, 64 and 128 fins against the 128-fin load, slvt, 40 nm), so
the bank passes trim/16 of that side's drain current through its NMOS switches. The vhold side's legs feed
sum_n directly. The vref side's legs feed a 512-fin diode (Nfold), whose 512-fin copy takes that side's
current back out of sum_n. The sum runs at full scale, and no mirror gains it up.

sum_n is a 512-fin rvt diode (Nsum_n) under a 512-fin slvt cascode (Nsum_ref) whose gate is also on sum_n.
The cascode is then a diode in series with the reference, and the reference's drain (sum_ref) sits at the
threshold difference of the two flavours, 131 to 136 mV at ss across the window. A cascode on a fixed gate
lets that drain fall as the current rises, and at ss no gate voltage kept both devices in saturation from
vlo to vhi (V-to-I sum cascodes). Its copy Nsum_copy, under Nsum_cascode, which is sized and connected
exactly as Nsum_ref, feeds the 1536-fin rvt PMOS diode sum_p, so the reference and its copy share a drain
voltage (V-to-I sum reference). sum_p is rvt because an slvt diode in weak inversion at 125 °C sits below
its saturation voltage. The fold is rvt like sum_n, so Nfold_copy's drain on sum_n stays near that of its
diode.

Outputs
-------

The vp diode (Nout_p, rvt PMOS, 32 fins, 40 nm) is sunk by Nsink_p, a 565-fin rvt copy of sum_n, and the vn
diode (Nout_n, rvt NMOS, 32 fins, 40 nm) is sourced by Nsource_n, a 1677-fin rvt copy of sum_p. The copies are
10% wider than their references, which holds the outputs at vref and trim 16 at ss at the current that the
ring's bands are set for, 183 uA on vp and 177 uA on vn (V-to-I sum cascodes). At tt and ff the outputs are
then 4 to 7% above those of the former chain. Each output copy works near the drain voltage of its reference
(V-to-I output copy). The diodes are rvt at 40 nm like the ring's starving devices, so vn and vp track them
over corners. Each diode is four 8-fin replicas wide and carries four times a replica's current.

While en is low, 2-fin switches pull ibias, vp and sum_p to vdd and vn, nbias and sum_n to vss, and the
expansion devices' source switches open.

Noise
-----

Noise that enters after the sample-and-hold reaches the ring unfiltered, and the loop leaves it flat at the
ring's input up to its bandwidth, so the V-to-I's output noise from 1 MHz to beyond 14 MHz sets its share of
the jitter. A mirror in weak inversion carries close to the full shot noise of its current, so each mirror
in the chain adds about as much noise power as the output current's own shot noise.

The block therefore runs at four times the replica current. The output diodes are four replicas wide, the
branches that feed them are scaled with them, and the sum runs at full scale. The ring sees the same gate
voltages and so the same current, while the noise power at its starving devices falls about as the inverse
of the branch current. The former netlist (revision 805b448) had output diodes of one replica (8 fins) and a
sum at half scale that was doubled at the outputs.

.. list-table:: Output noise current at the ring replicas, trim 16, vhold = vref (``decks/vtoi.sp`` biased from the bias block, netlists of revisions 805b448 and 5e73109, schematic before junction areas, flicker from BSIM-CMG's default noise parameters)
   :header-rows: 1

   * - Corner, output
     - 10 kHz, 805b448
     - 10 kHz, 5e73109
     - 1 MHz, 805b448
     - 1 MHz, 5e73109
     - 10 MHz, 805b448
     - 10 MHz, 5e73109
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

The present netlist gives 7.98 pA/√Hz at 1 MHz on vn at ss (V-to-I deck, revision 777b609, schematic). The
block passes the bias current's relative noise on to the centre current unchanged. Filtering it inside the
block would need a capacitance of tens of picofarads on ibias to put the input diode's pole below 1 MHz,
which would also slow the start-up beyond the bias settle step.

Testbenches
-----------

``decks/vtoi.sp`` biases the block from the bias mirror on a supply of its own, so ``power_mw`` counts the
V-to-I alone and ``power_bias_mw`` adds the mirror. vn and vp drive the product ring (``spice/ring.sp``, band
16) on a third supply, with the output buffer on out and the prescaler on div, so the block is loaded by the
ring's starving gates. The output current is the drain current of the block's own diodes, Nout_n on vn and
Nout_p on vp. ``i_out_ua`` is that current at vref and the transfer figures (``i_lo_*``, ``i_hi_*``,
``gm_us``, ``linearity_pct``) are read from Nout_n, while ``mismatch_pct`` compares Nout_p with Nout_n.
``i_center_ua`` is the drain current of Ncentre at vref, the centre current of the block. Each diode is four
8-fin replicas wide, so the currents and the gain are about four times the replica figures that the deck
printed before revision 87563ed.

The dc transfer, the bandwidth of vn and the noise hold the ring at its mid-rail dc point, where its gates
draw no current. Noise is given as voltage density on vn and vp (``noise_vn_1m_nv`` and the like). A
transient at trim 16 and vhold = vref then runs the ring and averages Ncentre's current, the block's supply
current and its power over eight whole ring periods after three periods of start-up (``i_center_run_ua``,
``supply_run_ua``, ``power_run_mw``). The same window gives the ring's frequency (``ring_ghz``) and the ripple
that the ring's edges put on vn and vp. The disabled state is the initial solution of a short transient,
because the stopped ring leaves the prescaler's dynamic nodes with no dc path. At −40 °C the dc analyses
need nodesets on the ring's mid-rail point and the prescaler's dynamic nodes, and a Newton iteration limit
of 1000 (V-to-I deck at −40 °C).

.. list-table:: V-to-I deck at trim 16 and vhold = vref (``python3 -m measure.deck decks/vtoi.sp --corner C``, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Centre current, Ncentre (uA)
     - 203
     - 164
     - 270
   * - Output current, Nout_n (uA)
     - 207
     - 176
     - 274
   * - Gain of Nout_n at vref (uS)
     - 637
     - 483
     - 902
   * - Supply current of the block (uA)
     - 1289
     - 1074
     - 1715
   * - Power, block alone (mW)
     - 0.90
     - 0.71
     - 1.26
   * - Centre current with the ring running (uA)
     - 203
     - 164
     - 270
   * - Ring frequency, band 16 (GHz)
     - 4.23
     - 2.74
     - 6.83
   * - Ripple on vn, ring running (mV)
     - 6.3
     - 4.7
     - 7.3

The ff column is from revision 6b92b51 and the tt and ss columns from revision d7469ce, which has the same
deck and netlist. Running the ring moves none of the currents by more than 0.1%. At ss cold (ss devices, −40 °C, 0.665 V)
the deck prints no figures, because the dc sweep at trim 0 loses its operating point at vx = −0.165 (V-to-I
deck at −40 °C).

``decks/vtoi_ring.sp`` runs the chain of bias mirror, V-to-I and ring, with the ladder's vref tap, the
buffer's input inverter on ``out`` and the prescaler on ``div``. The band is chosen at vref and trim 16 as
the calibration chooses it (binary search toward 5 GHz, then the faster neighbour if nearer). At trims 8, 16
and 31 the deck reads the frequency at 11 points of the window (vref ± 0.175·VDD, spacing 0.035·VDD), each
over 12 cycles after 4 of start-up at a 1 ps step, and takes the local slope from a parabola through each
point and its neighbours, one-sided at the ends. ``slope_deviation_t16_pct`` is the largest departure of any
point's slope from the slope at vref, and the block's window is ±25% at trim 16. A reading whose transient
ends short of its stop time counts as failed, and the deck then prints no figures (V-to-I and ring chain
deck stop).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Centre current, Ncentre (uA)
     - 203
     - 164
     - 270
     - ``decks/vtoi.sp`` loaded by the ring, revisions d7469ce (tt, ss) and 6b92b51 (ff), schematic
   * - Gain of the vn diode at vref, trim 16 (uS)
     - 637
     - 483
     - 902
     - ``decks/vtoi.sp`` loaded by the ring, revisions d7469ce (tt, ss) and 6b92b51 (ff), schematic
   * - Power with the bias mirror (mW)
     - 0.90
     - 0.71
     - 1.26
     - ``decks/vtoi.sp``, revision 0ceb9f3, schematic
   * - Band of N = 16
     - 20
     - 29
     - 5
     - blocks bench, sign-off run of revision c314188, model
   * - Local slope at vlo, vref, vhi, trim 16 (GHz/V)
     - 3.92, 3.23, 2.56
     - 2.74, 2.37, 1.73
     - 5.14, 4.03, 2.84
     - blocks bench, sign-off run of revision c314188, schematic
   * - Worst slope deviation, trim 16 (%)
     - 27.1
     - 27.2
     - 34.9
     - ``decks/vtoi_ring.sp``, revision 777b609, schematic

In the noise view at the lock point of N = 16 the V-to-I contributes 1.44, 1.86 and 1.33 ps of the
integrated jitter at tt, ss and ff (model estimate on schematic measurements, ss from the sign-off run of
revision c314188, tt and ff from the blocks bench by hand at revision 0ceb9f3).

Saturation
----------

The generated report V-to-I saturation tables vds against vdsat for every device of the block at vlo, vref
and vhi, trims 16 and 31, at tt, ss, ff and ss cold (``make vtoi-saturation``, schematic). vdsat is the
saturation voltage that BSIM-CMG reports (vdssat). At revision 3142a8d every device of the sum chain is in
saturation at tt, ss and ff, and at ss the least margins are 6 mV (Nsource_n at vhi) and 15 mV (Nsum_n at
vhi), both at trim 31. Nsink_p, whose drain is vp, is the exception at ss (V-to-I sum cascodes).

.. list-table:: Least margin of the sum chain's devices over vlo, vref and vhi and trims 16 and 31 (mV, vds against vdsat, revision 3142a8d)
   :header-rows: 1

   * - Device
     - tt
     - ss
     - ff
   * - Nsum_ref
     - 160 against 79
     - 124 against 101
     - 182 against 65
   * - Nsum_n
     - 134 against 99
     - 136 against 121
     - 132 against 83
   * - Nsum_copy
     - 135 against 99
     - 138 against 121
     - 133 against 83
   * - Nsum_p
     - 249 against 79
     - 175 against 107
     - 295 against 62
   * - Nsource_n
     - 162 against 93
     - 129 against 123
     - 195 against 73
   * - Nsink_p
     - 103 against 99
     - 79 against 121
     - 133 against 83

Nsink_p is 10 mV short at vhi and trim 16 at ss and 42 mV short at trim 31. vp is set by the vp diode at the
output current, and at trim 31 it lies below the smallest vdssat that the model gives at 125 °C, about
100 mV, so the copy's size cannot mend it. This is open in ``signoff/pending`` (V-to-I cascodes). The input
diode Nbias is flagged at ss by 2 mV, since it sits at vds = vgs in weak inversion, where the model's vdssat
spans several thermal voltages. ss cold has no table, because its operating points did not converge.

In saturation the chain passes less of the pair's swing to vp toward vhi, because vp falls toward the
copy's knee while the reference's drain stays put. The local slope at vref and trim 16 is 9% lower at tt
and 7% lower at ss than with the former chain (V-to-I and ring chain deck, revisions db64a50 and 3142a8d,
schematic), whose reference lost saturation at vhi and so raised its copies' share.

Special cases
-------------

At ss devices, 0.665 V and -40 °C the tail leaves saturation at vlo, and the transfer compresses toward vlo
at that crossing. With vhold at vlo, s1 falls to 47.9 mV and the tail current to 0.826 of its value at vref
(operating point of the block's transfer, revision 777b609, schematic). The sign-off corners are not affected, since ss runs at 125 °C. This is open
in ``signoff/pending`` (V-to-I tail at ss cold).
