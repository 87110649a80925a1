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

ibias enters a 64-fin slvt PMOS diode (Nbias). Its copies Nbias_copy (128 fins) and Ncentre (354 fins) feed
the 128-fin rvt nbias diode, which biases the tails and the cascodes, and the centre current into sum_n. All
three devices are 40 nm and carry 100 mV of source degeneration at 19.5 uA of bias (5.1 kOhm, 2.56 kOhm and
1.02 kOhm). Ncentre is about 5.5 times the input diode, which gives about 50 uA in the V-to-I deck's 8-fin
ring replica at tt. The nbias diode and its feed are half their former width, which keeps the nbias voltage
and halves the branch's current to 39 uA.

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
1.0 uA (``off_supply_na`` of ``decks/vtoi.sp``, revision 5e73109, schematic).

The expansion devices were sized against the pair at 8 kOhm. At 4.8 kOhm they no longer offset the ring's
compression toward vhi, and the local slope at trim 16 leaves the ±25% window (Results). This is open in
``signoff/pending`` (V-to-I local slope window). The expansion depends on vhold − vref alone, while the
ring's compression depends on the current, so the match holds only near trim 16, and the loop model takes
the measured curve at the trim code in use.

Trim and sum
------------

Five PMOS legs mirror each load diode (4, 8, 16, 32 and 64 fins against the 128-fin load, slvt, 40 nm), so
the bank passes trim/32 of that side's drain current through its NMOS switches, which are as wide as their
legs. The vhold side's legs feed sum_n directly. The vref side's legs feed a 128-fin rvt diode (Nfold),
whose 128-fin copy takes that side's current back out of sum_n. The input pair and the expansion devices
are those of the full-current block, so the curve of the output current against vhold keeps its shape at
every trim code, and the sum, the centre current and the gain are all half of their former values.

sum_n is a 128-fin rvt diode (Nsum_n) under a 512-fin slvt cascode (Nsum_ref). Its copy Nsum_copy, under
Nsum_cascode, which is sized and biased exactly as Nsum_ref, feeds the 256-fin slvt PMOS diode sum_p, so the
reference and its copy share a drain voltage (V-to-I sum reference). Both cascodes are gated by nbias. The
rvt references raise sum_n by about 0.13 V against slvt ones, which gives the cascode the drain voltage it
lacked at ss, and the wide cascodes run at a low gate-source voltage, which lifts sum_ref and so the
reference's own drain voltage (Drain voltages). The fold is rvt as well, so that its diode sits close to
sum_n, where its copy's drain is. An slvt fold sat about 0.13 V below sum_n, and its copy then took 10% more
than its diode at ss, which moved the centre current with the trim code.

Outputs
-------

The vp diode (Nout_p, rvt PMOS, 16 fins, 40 nm) is sunk by Nsink_p, a 128-fin rvt copy of sum_n, and the vn
diode (Nout_n, rvt NMOS, 16 fins, 40 nm) is sourced by Nsource_n, a 256-fin slvt copy of sum_p. Each output
copy works near the drain voltage of its reference (V-to-I output copy). The diodes are rvt at 40 nm like
the ring's starving devices, so vn and vp track them over corners. Each diode is two 8-fin replicas wide and
carries twice a replica's current. Against the ring's 625-fin starving devices this is the same current
density as the former 32-fin diodes had against 1250 fins, so vn and vp follow vhold as before while the
ring and the block run at half current.

While en is low, 2-fin switches pull ibias, vp and sum_p to vdd and vn, nbias and sum_n to vss, and the
expansion devices' source switches open.

Drain voltages
--------------

The table gives each current-carrying device's drain-source voltage against BSIM-CMG's saturation voltage
(vdssat) at trim 16, at the worst of vlo, vref and vhi (operating points of the block on the bias mirror with
8-fin ring replicas, revision 4ff383c, schematic). Diodes and the trim switches are left out.

.. list-table:: vds / vdssat in mV at trim 16, and the point where the margin is least
   :header-rows: 1

   * - Device
     - tt
     - ss
     - ff
   * - Ntail1
     - 90 / 87 (vlo)
     - 120 / 109 (vlo)
     - 75 / 71 (vlo)
   * - Nin1
     - 146 / 72 (vhi)
     - 143 / 89 (vhi)
     - 149 / 60 (vhi)
   * - Ncentre
     - 238 / 92 (vhi)
     - 229 / 123 (vhi)
     - 253 / 72 (vhi)
   * - Nplus4
     - 328 / 129 (vhi)
     - 314 / 169 (vhi)
     - 349 / 105 (vhi)
   * - Nfold_copy
     - 328 / 90 (vlo)
     - 301 / 113 (vlo)
     - 344 / 74 (vlo)
   * - Nsum_n
     - 131 / 107 (vhi)
     - 135 / 130 (vhi)
     - 129 / 91 (vhi)
   * - Nsum_ref
     - 175 / 78 (vlo)
     - 141 / 99 (vlo)
     - 195 / 64 (vlo)
   * - Nsum_copy
     - 132 / 107 (vhi)
     - 137 / 130 (vhi)
     - 130 / 91 (vhi)
   * - Nsum_cascode
     - 358 / 82 (vhi)
     - 373 / 102 (vhi)
     - 361 / 68 (vhi)
   * - Nsource_n
     - 202 / 106 (vhi)
     - 166 / 140 (vhi)
     - 235 / 84 (vhi)
   * - Nsink_p
     - 151 / 107 (vhi)
     - 122 / 130 (vhi)
     - 182 / 91 (vhi)

The full-current block had Nsum_ref at 54 to 112 mV against 113 to 121 mV at ss and Nsink_p at 94 mV against
112 mV at vhi (the same operating points on revision ddb75e6). Nsink_p still sits 8 mV short at vhi at ss, because its drain is vp, which is fixed by the
ring's starving devices. At trim 31 and vhi at ss the sum reference and its copy fall 11 and 9 mV short,
Nsource_n 8 mV and Nsink_p 44 mV. Every other device keeps at least 3 mV at every trim and corner.

Noise
-----

Noise that enters after the sample-and-hold reaches the ring unfiltered, and the loop leaves it flat at the
ring's input up to its bandwidth, so the V-to-I's output noise from 1 MHz to beyond 14 MHz sets its share of
the jitter. A mirror in weak inversion carries close to the full shot noise of its current, so each mirror
in the chain adds about as much noise power as the output current's own shot noise.

The block runs at twice the replica current. The output diodes are two replicas wide, and the branches
that feed them are scaled with them. The noise power at the ring's starving devices falls about as the
inverse of the branch current, so the relative noise of the half-current chain is about √2 that of the
former full-current block. The rvt sum references and the fold run at twice their former current density,
which lowers their gm/id, and this takes back part of that rise. The output copies Nsink_p and Nsource_n stay
in weak inversion, because a lower gm/id would raise their saturation voltage, and vp at vhi at ss already
leaves Nsink_p at the edge of saturation (Drain voltages). The former netlist (revision 805b448) had output
diodes of one replica (8 fins) and a sum at half scale that was doubled at the outputs.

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
V-to-I alone and ``power_bias_mw`` adds the mirror. vn and vp drive 8-fin rvt replicas of the ring's starving
devices with their drains at vdd/2, and the replica currents are the block's output (``i_center_ua`` is the
replica current at vref). The deck reads the transfer at trims 0, 16 and 31, the gain at vref, the
linearity and the n/p mismatch at trims 16 and 31 (the codes with gain), the power, the disabled currents,
and the output noise at 10 kHz, 1 MHz and 10 MHz.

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

The figures are for the half-current block with the half-power ring. The block's own figures come from its
operating points on the bias mirror with 8-fin ring replicas (revision 4ff383c, schematic). The chain figures
come from the blocks bench (``signoff sim signoff/sigwren.toml blocks``, revision 4ff383c at ss and 3eb754a at
tt, the same netlist, schematic). At ff the bench met every row it judges, with trims 11 to 12.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Centre current in the replica, trim 16 (uA)
     - 49.3
     - 41.0
     - 65.9
   * - Supply current with the bias mirror, vref, trim 16 (mA)
     - 0.971
     - 0.789
     - 1.299
   * - Power with the bias mirror (mW)
     - 0.68
     - 0.52
     - 0.95
   * - Band of N = 16
     - 20
     - 29
     - not run
   * - Local slope at vlo, vref, vhi, trim 16 (GHz/V)
     - 3.99, 3.27, 2.53
     - 2.88, 2.40, 1.74
     - not run

The full-current block gave 50.3, 42.4 and 66.9 uA of centre current and 0.90, 0.71 and 1.26 mW with the bias
mirror at tt, ss and ff (``decks/vtoi.sp``, revision 0ceb9f3, schematic), and local slopes of 3.92, 3.23 and
2.56 GHz/V at tt and 2.74, 2.37 and 1.73 GHz/V at ss with the full ring (blocks bench, sign-off run of
revision c314188, schematic). The curve's shape is therefore kept to within about 5%.

In the noise view at the lock point of N = 16 at ss the V-to-I contributes 2.73 ps of the integrated jitter,
against 1.86 ps for the full-current block with the full ring (model estimate on schematic measurements). The
half-power ring's gate sensitivities at that lock point are 3.78 and −4.09 GHz/V on vn and vp, against 3.04
and −3.31 GHz/V, and that rise alone takes every V-to-I and bias share up by about a quarter. The V-to-I's own
output noise rose by 1.29 in power, against the factor of two that half the current at the same gm/id would
give.

Special cases
-------------

At ss devices, 0.665 V and -40 °C the tail leaves saturation at vlo, and the transfer compresses toward vlo
at that crossing. With vhold at vlo, s1 falls to 47.9 mV and the tail current to 0.826 of its value at vref
(operating point of the block's transfer, revision 777b609, schematic). The sign-off corners are not affected, since ss runs at 125 °C. This is open
in ``signoff/pending`` (V-to-I tail at ss cold).
