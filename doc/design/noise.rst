Noise view
==========

The blocks bench gives the random jitter of the output at its corner as ``jitter_ps``, integrated from 1 to
100 MHz. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure of
this view is an estimate. Sensitivities are measured on transistors with small deterministic perturbations,
device noise is taken from ``.noise`` at frozen operating points, and the loop model (``model/noise.py``)
combines them through the sampled loop after gain trim. Flicker noise in every figure comes from the BSIM-CMG
model's default noise parameters, because the PDK's model cards set none.

All runs are at the lock point of ratio 16: the band measured by the tuning runs, and the trim code and held
voltage that the model's calibration reaches. The transistor runs are in ``measure/noise_runs.py`` and write the
optional ``noise`` entry of the blocks record, from which ``python3 -m model.noise PATH/blocks.json`` prints the
same figures. In the sign-off the view runs at ss alone, where the jitter row binds (``--noise-at ss``).

Held node at the lock voltage
-----------------------------

Every transient of the view starts from uic with the held node floating, as in the tuning runs, and the held
node rises by about 28 mV while the V-to-I converter powers up. Two short runs therefore start the held node
20 mV and 36 mV below the lock voltage and read its mean and the ring's period from 2.0 to 3.0 ns. The start
that leaves the held node at the lock voltage, and the period there, are interpolated between them. When the
lock voltage lies far beyond the two probes (a larger hold capacitor rises less), a third probe starts on their
line and the nearer of the first two is kept with it. The unkicked run must then hold the lock voltage within
2 mV over the kicks, or the bench fails. The start is kept in the record as ``hold_start_v`` and the held
voltage over the kicks as ``held_v``.

Ring
----

The impulse sensitivity of each stage node (``ring_out``, ``xring.ring2``, ``xring.ring3``) is read from one
transient per node with 20 charge kicks of 1 fC from 2.0 ns on, against a run without kicks. The kicks come every
2.05 periods of the ring's period at the lock point, so they walk exactly once through the cycle, and the shift
of the clk_p edges is read from 1.2 periods after each kick up to the next one. The unkicked run's period over
the kicks must give a walk within 0.05 cycle of one (``kick_walk`` in the record). The result is kept as seconds
of output delay per coulomb at each kick's phase, taken from the last rising clk_p edge of the unkicked run.

The device noise of the ring is taken at 16 instants of one cycle of the unkicked run. Each instant is a
``.noise`` run of the bias block, the V-to-I converter, the ring and the ladder with the three stage nodes held
at their voltages by sources, and the noise current of each source is the noise that reaches that node. Only
the ring's own devices are counted there. Each device's flicker part (``_1overf``) is kept apart from the rest,
and n-side and p-side flicker are kept as separate processes.

White noise adds the mean of h²S over the cycle to the rate of the timing variance, with h the node's
sensitivity and S the node's noise density at that phase. Flicker is slow against the cycle, so each process
adds the square of the mean of h√S.

V-to-I converter, bias mirror and reference tap
-----------------------------------------------

The ring's frequency sensitivity to vn and to vp is measured at the end of the unkicked run. An 8 µA probe
current moves first vn and then vp, and the two slopes are solved from the three readings of frequency, vn and
vp (the kick span, then each probe 0.8 ns after it is applied). These large, slow probes fix the ratio of the
two slopes well but not their common scale. The frozen decks' gain from the held node to frequency
(``hold_hz_per_v``, the output noise over the input-referred noise at 100 kHz) is therefore brought onto the
slope of the tuning curve at the lock voltage and lock trim, the oscillator gain that the loop model uses. The
model multiplies every V-to-I, bias and vref density by the square of that ratio, which it prints as
``noise_gain_scale``.

The frozen decks then run ``.noise`` on one output, the ring's frequency sensitivity to vn times v(vn) plus that
to vp times v(vp), so the correlation of the two outputs is kept. The ring's starving devices are the load of
both nodes. The held node sits on a noiseless source there, since its own noise belongs to the detector path.
ngspice's per-device summary splits the density into three groups, averaged over every fourth of the 16
instants.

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

At ss the four spectra agreed within one part in a million (130.6 Hz/√Hz in all at 1 MHz, revision 6d2bb0f), so
the ring's state in the cycle does not matter there.

Detector path
-------------

The noise on vrc comes from ``.noise`` of the PWM driver, the filter and the ladder, with UP held high in one
run and low in the other. The two densities are weighted by the lock phase, the fraction of a period for which
UP is high. The groups are R1 and R2 (filter), the PWM driver's devices (pwm) and the vmid tap's resistors
(vmid). The sampler takes vrc once a cycle, so the density is folded about the reference rate and enters the
held node scaled by the measured settle fraction.

The track switch's noise moves charge between C1 and C2, so across the switch it has the variance kT/Cs of the
two in series, and the held node keeps the share C1/(C1 + C2) of that difference. Its variance on the held node
is kT/C2 · C1/(C1 + C2) once the window has settled, a little under kT/C2 because C1 follows. While the held
node moves the measured fraction f of the way to vrc, the difference across the switch settles the fraction
f (1 + C2/C1), so the fresh part is

    kT/C2 · C1/(C1 + C2) · (1 − (1 − f (1 + C2/C1))²),

and a fraction f beyond C1/(C1 + C2) counts as fully settled. Both held-node sources take the loop's own
transfer from the held node, with the charge that C2 gains taken from C1.

Reference, PFD, divider and buffer edges
----------------------------------------

The reference is a source of −150 dBc/Hz white phase noise at 312.5 MHz. The PFD and divider edges are an
estimate, not a ``.noise`` result. Each of 12 switching nodes on the divided and reference paths is taken to add
the kT/C of a 2 fF node (scaled by cfactor) divided by the slowest slew measured on the prescaler's output. At
ss this gave 228 fs rms per reference cycle, passed like the reference, and of the 0.116 ps of the edge source
the reference alone gave 0.091 ps (revision 6d2bb0f). Divider and PFD nodes smaller than 2 fF would raise the
rest, but a variance four times larger would still have given only 0.171 ps. The output buffer is treated the
same way with five nodes and the slowest slew on clk_p, and its edges reach the output without loop shaping.

Loop shaping
------------

Each source is shaped by the sampled loop of ``model/linear.py`` at the corner, after gain trim (Loop model,
Small-signal loop).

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

.. list-table:: Integrated jitter by source, 1 to 100 MHz (ps, model estimate on schematic measurements; ss from the blocks bench of the two-core sign-off run of revision c314188, tt and ff from ``benches/blocks_bench.py --noise-at`` run by hand at revision 0ceb9f3)
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - Ring devices
     - 0.39
     - 0.61
     - 0.25
   * - V-to-I converter
     - 1.44
     - 1.86
     - 1.33
   * - Bias mirror
     - 1.44
     - 1.69
     - 1.44
   * - vref tap
     - 0.31
     - 0.46
     - 0.27
   * - R1, R2, PWM driver and vmid tap
     - 0.40
     - 0.51
     - 0.32
   * - kT/C2, sampled
     - 0.81
     - 0.90
     - 0.73
   * - Reference, PFD and divider edges
     - 0.10
     - 0.10
     - 0.10
   * - Output buffer
     - 0.02
     - 0.03
     - 0.01
   * - Total (``jitter_ps``)
     - 2.28
     - 2.82
     - 2.15
   * - Phase noise at 1, 10 and 100 MHz (dBc/Hz)
     - -99.4, -99.0, -120.3
     - -96.7, -96.5, -119.5
     - -100.2, -100.2, -120.0

The V-to-I converter and the bias mirror lead at every corner. ``doc/plots/phase_noise_ss.png`` shows each
source free-running and in the closed loop at ss (``make noise-plot``, ``studies/plot_noise.py``).

The end-to-end check drives vn with FM tones on transistors and finds the view 17 to 19% low there, so the
V-to-I, bias and vref shares are likely that much higher (the verification report, Noise view check). That
error is open in ``signoff/pending`` as ``jitter_estimate``.

Flicker
-------

The record keeps the thermal part and the n-side and p-side flicker parts of every density apart, so
``python3 -m model.noise PATH/blocks.json --flicker-scale 2`` doubles every flicker density and nothing else. On
the ss record of revision 6d2bb0f, made before junction areas and before the held node was started at the lock
voltage, the view gave the figures below (model estimate on schematic measurements).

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

The row leans little on the flicker defaults. The loop's 14.8 MHz bandwidth of that record removed most of the
ring's flicker (its 1/f³ corner was at 123 kHz at ss), and the V-to-I and bias densities are mostly thermal above
1 MHz.

Kick size
---------

The ring's sensitivity was read again on ``ring_out`` at ss with kicks of 2 fC and 4 fC (``build/noise/kick_ss``
and ``build/noise/dev_ss``, schematic, revision 6d2bb0f). Its rms value changed by less than 1.1% between the
three charges, so the white part is linear in the kick. The mean over the cycle, which sets the flicker part,
rose with the charge (37.7, 43.1 and 53.9 s/C at 1, 2 and 4 fC), so the ring's flicker figure at 1 fC is an
overestimate of perhaps 20% in amplitude. This does not move the row.
