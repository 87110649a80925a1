V-to-I sum reference
====================

With sum_n as a plain diode, the copy that feeds sum_p was cascoded by a device gated from nbias, which held
its drain near 0.16 V at ss. The diode sat at its own vgs of about 0.19 V, so the two ran at different drain
voltages and the vp and vn diodes drifted apart as the current rose. The V-to-I deck gave a centre current of
46.4 uA and a linearity error of 2.8% at tt and 4.9% at ss (schematic, ideal 20 uA bias, before the first
cut).

Nsum_n now has its own cascode (Nsum_ref), sized and biased exactly as Nsum_cascode, so the reference and its
copy share a drain voltage. With the same degeneration resistor the centre current became 50.2 uA at tt and
ss, and the linearity error fell to 1.3% at tt and 3.2% at ss (first cut, revision cf2546a). The cascode is
in ``spice/vtoi.sp`` and V-to-I converter (Trim and sum).
