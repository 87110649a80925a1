Blocks bench
============

The blocks bench (``benches/blocks.py``) measures the oscillator path and the detector on transistors at one
corner, writes the blocks record to ``blocks.json`` in its run folder, and prints the loop model's figures
from that record next to its own. The loop bench makes the same measurements through the same module
(``benches/runs.py``) before it closes the loop. Every run is a transient with trapezoidal integration and a
maximum step of 0.993 ps.

Oscillator path
---------------

The band table and the tuning curve are measured on the oscillator path alone: the bias block, the V-to-I
converter, the ring, the buffer with 20 fF on each output, the prescaler on the ring's divider tap, the ladder
and the sampler. The sampler's track switch is off, with its input on vmid, where R2 holds vrc while the PWM
driver is off. The held node is set in one of two ways:

- through a preset switch of the sampler (vlo, vref or vhi), or
- as a charge on C2 with every switch of the sampler open, as in the hold phase.

Every run starts with ``uic``, the supply already up, the ladder taps and the held node at their values, and
the three ring nodes at the rails. From a supply ramp the ring sits near its balance point for more than
10 ns, and the operating point of the oscillator path does not converge at tt. Every logic input has its own
2-fin kit inverter as its driver and starts at its level. The gate inverters of the sampler's pmos switches
(the high preset and the track switch) start with their outputs high, because from zero those switches
would be on for the first tens of ps and pull a held charge toward vhi or vmid.

A held charge still rises by 20 to 40 mV (tt, schematic) in the first few ps, while the V-to-I converter's
256-fin input pair comes up from zero and couples onto C2. The charges therefore start low in their gaps
(0.2 and 0.45 of the way from vlo to vref, 0.05 and 0.35 of the way from vref to vhi), and the bench records
the held voltage that it measures over each window, never the preset value. The drift of a held charge
across its run is printed as ``vhold_drift_mv``.

.. list-table:: Runs of the oscillator path
   :header-rows: 1

   * - Run
     - Held node
     - Stepped code
     - Window
   * - bands_lo, bands_mid, bands_hi
     - preset to vlo, vref, vhi
     - band, every code in Gray order at trim 16
     - 0.95 ns for band 0 down to 0.35 ns for band 31, after 0.2 ns (0.8 ns when bank 3 or 4 switches)
   * - tuning0 to tuning6
     - three presets and four charges between them
     - trim 8, 16, 31 at the chosen band
     - 0.8 ns after 1.2 ns

The band codes are stepped in Gray order, so each step switches one bank. A step of bank 3 or 4 gets a longer
settling time because the 2-fin logic output cell slews the gates of their switches (up to 720 fins) in a
few hundred ps. The frequency is read on clk_p from the edges of one kind (rising or falling) that are more
numerous in the window, because a window of 1.5 periods always holds two of one kind. The window shrinks
along the bank as 2.8 to the power of minus code/31, so that it holds 1.5 periods of every band down to
1.76 GHz at band 0 (vlo at ss).

The band whose tuning curve is measured is the one that the model's calibration chooses at ratio 16 from the
band table alone (``model.calibrate`` on the record without ``tuning``). The tuning curve is written on the
mean held voltage of each point, with each trim code's frequencies interpolated onto it.

Detector
--------

The detector runs hold the PFD, the PWM driver, the filter, the ladder and the sampler, with the V-to-I
converter and its bias as the held node's load. The reference and the feedback clock come from sources with
20 ps edges through 200 ohm and a two-inverter receiver. Each run starts with vrc, vhold and vmid where the
phase should leave them. vmid must be preset too, because R2's current moves it by up to 15 mV through the
tap's 2 kOhm, and from its own dc value it settles over several cycles. The held output is averaged over the
last two of five reference cycles, and its change from the cycle before is printed as ``hold_residue_mv``.

The sample pulse's width and its delay from the reference edge are read on the sampler's internal sample
node. The settle fraction is the share of a step from vlo to vrc that C2 takes in the first sample after
the low preset lets go, with the PFD's UP held high. The track time constant follows from the pulse width and
the settle fraction as tau = -pulse / ln(1 - fraction).

Figures
-------

.. list-table:: Figures of the blocks bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ring_low_ghz, ring_high_ghz
     - lowest and highest frequency that any band reaches between vlo and vhi at trim 16
   * - band_overlap_mhz
     - smallest overlap of the windows of two adjacent bands (negative is a gap)
   * - band_step_max_pct
     - largest step between adjacent bands at vref
   * - kvco_vlo_ghz_per_v, kvco_vref_ghz_per_v, kvco_vhi_ghz_per_v, kvco_vlock_ghz_per_v
     - local slope of the chosen band at trim 16, from a parabola through the three nearest points
   * - kd_v_per_rad
     - least-squares slope of the held output against phase
   * - sample_delay_ps, sample_pulse_ps, settle_fraction, track_tau_ps
     - the sampler as measured
   * - vhold_drift_mv
     - largest drift of a held charge over its tuning run
   * - model figures
     - every line of ``model.lines(model.evaluate(record))``
   * - cpu_s
     - CPU seconds of the bench and every ngspice run
