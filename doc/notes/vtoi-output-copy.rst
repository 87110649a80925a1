V-to-I output copy
==================

The first version summed the whole current at vp and fed the vn diode through a 1:1 pmos_rvt copy gated by
vp. That copy works at a source-drain voltage of vdd - vn (about 0.26 V at tt), while the vp diode that it
copies sits at about 0.49 V, so the vn side came out short and compressed at the top of the window. The
centre sink at vp had the same fault against its bias diode. The V-to-I deck gave a centre current of
39.9 uA, an n/p mismatch of 13.8% and a linearity error of 5.5% at tt, and 33.1 uA, 23% and 9.7% at ss
(schematic, ideal 20 uA bias, before the first cut).

The sum is now formed in two slvt references (sum_n and sum_p), and each output is a copy whose drain
voltage is close to that of its reference, so vp is sunk by Nsink_p and vn is sourced by Nsource_n. The sum
first ran at half scale with 2:1 output copies. It now runs at full scale with 1:1 copies, for noise
(``spice/vtoi.sp``, V-to-I converter, Outputs and Noise).
