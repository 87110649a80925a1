V-to-I output copy
==================

The first version summed the whole current at vp and fed the vn diode through a 1:1 pmos_rvt copy gated by vp.
That copy works at a source-drain voltage of vdd - vn (about 0.26 V at tt), while the vp diode it copies sits at about 0.49 V, so the vn side came out short and compressed at the top of the window.
The centre sink at vp had the same fault against its bias diode.
In the schematic, benches/vtoi.sp gave a centre current of 39.9 uA, an n/p mismatch of 13.8 % and a linearity error of 5.5 % at tt.
At ss the figures were 33.1 uA, 23 % and 9.7 %.

The sum is now formed at half scale in two slvt references that operate in deep weak inversion (sum_n and sum_p).
Each output is a 2:1 copy whose drain voltage is close to that of its reference, so vp is sunk by nsink_p and vn is sourced by nsource_n.
