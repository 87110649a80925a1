Noise view
==========

The blocks bench gives the random jitter of the output at its corner as ``jitter_ps``, integrated from
1 to 100 MHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so every
figure of this view is an estimate. The bench measures sensitivities on transistors with small
deterministic perturbations, takes device noise from ``.noise`` at frozen operating points, and the loop
model (``model/noise.py``) combines them through the sampled loop after calibration. Flicker noise in every
figure comes from the BSIM-CMG model's default noise parameters, because the PDK's model cards set none.

All runs are at the lock point of ratio 16: the band measured by the tuning runs, and the trim code and
held voltage that the model's calibration reaches. The transistor runs are in ``benches/noise.py`` and write
the optional ``noise`` entry of the blocks record, from which ``python3 -m model.noise PATH/blocks.json``
prints the same figures.

Ring
----

Every transient of the view starts from uic with the held node floating, as in the tuning runs, and the
held node rises by about 28 mV while the V-to-I converter powers up. Two short runs therefore start the held
node 20 mV and 36 mV below the lock voltage and read its mean and the ring's period from 1.5 to 2.5 ns. The
start that leaves the held node at the lock voltage, and the period there, are interpolated between them. The
unkicked run must then hold the lock voltage within 2 mV over the kicks, or the bench fails. The start is kept
in the record as ``hold_start_v`` and the held voltage over the kicks as ``held_v``.

The impulse sensitivity of each stage node (ring_out, xring.ring2, xring.ring3) is read from one transient
per node with 20 charge kicks of 1 fC, against a run without kicks. The kicks come every 2.05 periods of the
ring's period at the lock point, so they walk exactly once through the cycle, and the shift of the clk_p
edges is read from 1.2 periods after each kick up to the next one. The unkicked run's period over the kicks
must give a walk within 0.05 cycle of one (``kick_walk`` in the record). The result is kept as seconds of
output delay per coulomb at each kick's phase, taken from the last rising clk_p edge of the unkicked run.

The device noise of the ring is taken at 16 instants of one cycle of the unkicked run. Each instant is a
``.noise`` run of the bias block, the V-to-I converter, the ring and the ladder with the three stage nodes
held at their voltages by sources. The noise current of each source is the noise that reaches that node.
Only the ring's own devices are counted there. Each device's flicker part (``_1overf``) is kept apart from
the rest, and n-side and p-side flicker are kept as separate processes.

White noise adds the mean of h²S over the cycle to the rate of the timing variance, with h the node's
sensitivity and S the node's noise density at that phase. Flicker is slow against the cycle, so each
process adds the square of the mean of h√S.

V-to-I converter, bias mirror and reference tap
-----------------------------------------------

The ring's frequency sensitivity to vn and to vp is measured at the end of the unkicked run. An 8 uA
probe current moves first vn and then vp, and the two slopes are solved from the three readings of
frequency, vn and vp. These large, slow probes fix the ratio of the two slopes well but not their common
scale. The frozen decks' gain from the held node to frequency (``hold_hz_per_v``, the output noise over the
input-referred noise at 100 kHz) is therefore brought onto the slope of the tuning curve at the lock voltage
and lock trim, the oscillator gain that the loop model uses. The model multiplies every V-to-I, bias and
vref density by the square of that ratio, which it prints as ``noise_gain_scale``.

The frozen decks then run ``.noise`` on one output, the ring's frequency sensitivity to vn times v(vn)
plus that to vp times v(vp), so the correlation of the two outputs is kept. The ring's starving devices are
the load of both nodes. The held node sits on a noiseless source there, since its own noise belongs to the
detector path. ngspice's per-device summary splits the density into three groups:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - vtoi
     - every device of the V-to-I converter
   * - bias
     - every device of the bias block, its resistor included
   * - vref
     - the two resistors of the vref tap (the tap's 2 pF shapes their noise)

The density is averaged over every fourth of the 16 instants. At ss the four spectra agree to within one part
in a million (130.6 Hz/√Hz in all at 1 MHz), so the ring's state in the cycle does not matter there.

Detector path
-------------

The noise on vrc comes from ``.noise`` of the PWM driver, the filter and the ladder, with UP held high in
one run and low in the other. The two densities are weighted by the lock phase, the fraction of a period
for which UP is high. The groups are R1 and R2 (filter), the PWM driver's devices (pwm) and the vmid tap's
resistors (vmid). The sampler takes vrc once a cycle, so the density is folded about the reference rate and
enters the held node scaled by the measured settle fraction.

The track switch's noise moves charge between C1 and C2, so across the switch it has the variance kT/Cs
of the two in series, and the held node keeps the share C1/(C1 + C2) of that difference. Its variance on the
held node is therefore kT/C2 · C1/(C1 + C2) once the window has settled, a little under kT/C2 because C1
follows. While the held node moves the measured fraction f of the way to vrc, the difference across the
switch settles the fraction f (1 + C2/C1), so the fresh part is

   kT/C2 · C1/(C1 + C2) · (1 − (1 − f (1 + C2/C1))²),

and a fraction f beyond C1/(C1 + C2) counts as fully settled. Both held-node sources take the loop's own
transfer from the held node, with the charge that C2 gains taken from C1.

Reference, PFD, divider and buffer edges
----------------------------------------

The reference is a source of −150 dBc/Hz white phase noise at 312.5 MHz. The PFD and divider edges are an
estimate, not a ``.noise`` result: each of 12 switching nodes on the divided and reference paths is taken to
add the kT/C of a 2 fF node (scaled by cfactor) divided by the slowest slew measured on the prescaler's
output. At ss this gives 228 fs rms per reference cycle, passed like the reference. Of the 0.116 ps that this
source gives at ss, the reference alone gives 0.091 ps. Divider and PFD nodes smaller than 2 fF would raise
the rest, but a variance four times larger would still give only 0.171 ps. The output buffer is treated the
same way with five nodes and the slowest slew on clk_p, and its edges reach the output without loop shaping.

Loop shaping
------------

Each source is shaped by the sampled loop of ``model/linear.py`` at the corner, after gain trim:

.. list-table::
   :header-rows: 1

   * - Source
     - Transfer to the output
   * - ring, V-to-I, bias, vref
     - 1 − H, where H is the closed-loop transfer from the reference
   * - R1, R2, PWM, vmid on vrc
     - from the held node, times the settle fraction, on the folded density
   * - kT/C2
     - from the held node
   * - reference, PFD, divider
     - H (N times in phase)
   * - buffer
     - none

Results
-------

Model estimates from the blocks bench on the schematic, ``signoff sim signoff/sigwren.toml blocks --corner
CORNER --out build/noise/sim_CORNER``, made before the view took the held node's share of kT/C, the lock
voltage and period as run and the anchored converter gain (see Corrections at ss below). Jitter is rms over
1 to 100 MHz. The budget column is each source's
line in the random jitter budget of Sigwren architecture (Budgets), which is set at ss.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget (ss)
   * - jitter_ring_ps
     - 0.358
     - 0.532
     - 0.235
     - 0.5
   * - jitter_vtoi_ps
     - 1.315
     - 1.401
     - 1.232
     - 1.2
   * - jitter_bias_ps
     - 1.365
     - 1.212
     - 1.361
     - 0.6
   * - jitter_vref_ps
     - 0.271
     - 0.333
     - 0.254
     - 0.4
   * - jitter_filter_ps
     - 0.390
     - 0.517
     - 0.306
     - 0.5
   * - jitter_sampler_ps
     - 0.865
     - 1.022
     - 0.766
     - 0.9
   * - jitter_edges_ps
     - 0.100
     - 0.116
     - 0.098
     - 0.4
   * - jitter_buffer_ps
     - 0.018
     - 0.029
     - 0.012
     - 0.3
   * - jitter_ps
     - 2.169
     - 2.270
     - 2.045
     - 1.9
   * - pn_1mhz_dbc_hz
     - −99.0
     - −98.8
     - −99.3
     -
   * - pn_10mhz_dbc_hz
     - −99.6
     - −98.7
     - −100.6
     -
   * - pn_100mhz_dbc_hz
     - −120.8
     - −121.2
     - −120.8
     -

At ss the specification's 5 ps is met by 2.73 ps and the 4 ps stretch row by 1.73 ps. The V-to-I converter
is still the largest single source, but it no longer dominates: its 1.40 ps is close to the bias mirror's
1.21 ps and the sampled kT/C2's 1.02 ps, and the sources other than the V-to-I give 1.79 ps together. The
fourfold output current brought it down from the 2.4 ps of the first landing. The bias mirror exceeds its
budget line by a factor of two. An RC on its gate was tried and raised the noise in the loop's band (see the
note Bias mirror gate filter).

At tt and ff the bias mirror is the largest source (1.36 ps at both). There the ring's sensitivity to vn
and vp is higher (6.06 and −5.15 GHz/V at ff), and the calibration chooses a lower trim code (17 at tt and
15 at ff, against 22 at ss). The ring's own share falls with its faster edges.

The noise runs take 234 s of CPU at tt, 207 s at ss and 189 s at ff (``noise_cpu_s``), within the 300 s
they may add to the blocks bench.

``doc/plots/phase_noise_ss.png`` shows the densities by source, free-running and closed-loop, from the ss
record (``python3 benches/plot_noise.py build/noise/sim_ss/spec/blocks/ss/blocks.json``).

Corrections at ss
-----------------

The view's four corrections were taken one at a time at ss on the schematic before junction areas, that is
with the junction rule's areas and perimeters set to zero, because at revision 460755d the ring at ss no longer
reaches 5 GHz and the blocks bench stops in its band runs. Every figure is a model estimate, and flicker comes
from the BSIM-CMG model's default noise parameters. The band table, tuning curve and detector are those of
one blocks run (``/tmp/sigwren-noise/base0``, revision 460755d), and the lock point is band 29, trim 22 and
0.3691 V. The noise runs of the first two columns are those of that run, the third column's are
``/tmp/sigwren-noise/hold1`` (revision c8ca549, the measured lock start with the kicks still spaced by the
nominal 200 ps) and the last column's are ``/tmp/sigwren-noise/fix1`` (revision c8ca549). Each column adds one
correction to the one before it.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - As before
     - Held share of kT/C
     - Lock voltage as run
     - Anchored gain
     - Kicks by measured period
   * - jitter_ring_ps
     - 0.542
     - 0.542
     - 0.545
     - 0.545
     - 0.552
   * - jitter_vtoi_ps
     - 1.428
     - 1.428
     - 1.614
     - 1.559
     - 1.559
   * - jitter_bias_ps
     - 1.236
     - 1.236
     - 1.396
     - 1.349
     - 1.349
   * - jitter_vref_ps
     - 0.341
     - 0.341
     - 0.385
     - 0.372
     - 0.372
   * - jitter_filter_ps
     - 0.529
     - 0.529
     - 0.529
     - 0.529
     - 0.529
   * - jitter_sampler_ps
     - 1.042
     - 0.957
     - 0.957
     - 0.957
     - 0.957
   * - jitter_edges_ps
     - 0.116
     - 0.116
     - 0.116
     - 0.116
     - 0.116
   * - jitter_buffer_ps
     - 0.029
     - 0.029
     - 0.029
     - 0.029
     - 0.029
   * - jitter_ps
     - 2.314
     - 2.278
     - 2.492
     - 2.428
     - 2.430

Plain kT/C2 with the same settling would give the sampler 0.993 ps, so the held node's share removes another
3.6%. Before the correction the noise transients started the held node at the lock voltage, and it rose by
about 26 mV (26.5 mV from the probe runs' start), where the ring ran at 5.074 GHz. At the lock voltage it runs
at 4.987 GHz, within 0.3% of the target, and the held node stays at 0.3691 V over the kicks. There the frozen
decks' gain from the held node is 3.109 GHz/V against the tuning slope of 3.014 GHz/V at trim 22
(``noise_gain_scale`` 0.969), while 26 mV higher it read 2.763 GHz/V. Spaced by the nominal period the kicks
walked 0.89 cycle at the lock voltage and 1.60 cycles 26 mV above it, and spaced by the measured period they
walk 1.02 cycles. The ring's share moves by 1% with the spacing.

Flicker
-------

The record keeps the thermal part and the n-side and p-side flicker parts of every density apart, so
``python3 -m model.noise PATH/blocks.json --flicker-scale 2`` doubles every flicker density and nothing
else. On the ss record of the Results table:

.. list-table::
   :header-rows: 1

   * - Figure
     - Flicker as modelled
     - Flicker doubled
     - No flicker
   * - jitter_ring_ps
     - 0.532
     - 0.536
     - 0.527
   * - jitter_vtoi_ps
     - 1.401
     - 1.423
     - 1.380
   * - jitter_bias_ps
     - 1.212
     - 1.230
     - 1.194
   * - jitter_ps
     - 2.270
     - 2.294
     - 2.246
   * - pn_1mhz_dbc_hz
     - −98.8
     - −98.3
     - −99.4

The row leans little on the flicker defaults. The loop's 14.8 MHz bandwidth removes most of the ring's
flicker (its 1/f³ corner is at 123 kHz at ss), and the V-to-I and bias densities are mostly thermal
above 1 MHz.

Checks
------

The ring's sensitivity was read again on ring_out at ss with kicks of 2 fC and 4 fC (``build/noise/kick_ss``
and ``build/noise/dev_ss``, schematic). Its rms value changed
by less than 1.1% between the three charges, so the white part is linear in the kick. The mean over the
cycle, which sets the flicker part, rose with the charge (37.7, 43.1 and 53.9 s/C at 1, 2 and 4 fC), so the
ring's flicker figure at 1 fC is an overestimate of perhaps 20% in amplitude. This does not move the row.

The chain from a current at the V-to-I's output to the ring's frequency is checked against a transistor
transient with FM tones injected at vn (``make noise-check``), recorded in Noise view check.
