Half-power ring and resistor-tailed V-to-I at the drift taps
============================================================

A trial netlist halved the ring and rebuilt the V-to-I converter for the power goal of 2.5 mW with the logic.
The ring had every width halved (625-fin starving devices, 160-fin inverters), a 39 fF fixed load and a
5.8 fF bank unit, which kept band 31 at vhi at ss at 5.58 GHz with the junction areas doubled. The V-to-I had
16-fin output diodes at half their current, 8 kOhm resistor tails under a 32-fin slvt input pair, no cascodes
on nbias, and trim legs of 8 and then 10 fins a code. Every specification row that the blocks bench judges
held at tt, ss and ff. The ring drew 1.02 mW at tt (ring deck, band 20) and the V-to-I and bias 0.55 mW, and
jitter at ss came to 2.48 ps with 8-fin legs and 2.62 ps with 10-fin legs (model estimate, flicker from
BSIM-CMG's default noise parameters).

The drift-tap rows failed at ss. With 8-fin legs calibration left trims 27, 28 and 28 for N = 15, 16 and 17,
against 18, 18 and 20 on the product, and the lower drift tap gave 3.03 dB of peaking and vlo 5.30 dB. With
10-fin legs the trims were 27, 26 and 26, the lower tap gave 4.27 dB at 23.9 MHz and vlo 7.50 dB at 27.8 MHz,
and at ff vlo gave 4.67 MHz with N = 15 (blocks bench at tt, ss and ff on the trial netlist, model on
schematic measurements). On the product the same rows hold at every corner, with at most 0.81 dB.

The cause is the trim code at ss. The gain trim's fitted step factors set codes near the top of the scale
there, and at such a code the current swing carries the starved ring at vlo into its steep low-current
region. With N = 15 at ss the ring's local slope was 7.6 GHz/V at vlo, 5.8 GHz/V at the lower tap and
2.6 GHz/V at the upper tap. At ff with a low code the curve droops instead, to 1.2 GHz/V at vlo.

The trial was not kept. Its commits are in the history up to revision d7320e6, and it stands as the first
of three recorded attempts at the power goal. The ring and V-to-I of the product are unchanged, and the drift-tap rows are judged
on them. A half-power design needs the gain trim to take its counts at the drift taps, with no fitted factor,
and a V-to-I gain at ss close enough to its value at tt that the codes there stay near mid-scale
(``ring_half_power`` and ``trim_at_taps`` in ``signoff/pending``).

The two later attempts kept the product's V-to-I curve (Half-power ring on the product's V-to-I, and
Half-power ring with the V-to-I at half current) and gave the same codes at ss, so the codes follow the
placement of the chosen band against the target and the trim's fitted factors, not the V-to-I's gain.
