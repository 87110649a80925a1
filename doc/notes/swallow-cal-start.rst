Calibration count after reset
=============================

The first cut of the swallow counter left the ring term of the first stage active in cal mode, where the
stage should only toggle. After rst fell, the reset state 0111 kept q1 low for two more cycles, so the
first fdiv period in cal mode was eight VCO cycles instead of four before the count settled to four. The
swallow deck showed it at tt (n_cal_max 7.99 at 5 GHz and 8 GHz, schematic, first cut).

The ring term is now gated by calb, an inverter on cal, which costs four transistors. The first stage
toggles from the first cycle after rst, and the same deck at tt reports n_cal_min and n_cal_max of 4.00 at
both frequencies (revision cf2546a). The gate is in ``spice/swallow.sp`` and Swallow counter (Reset and
calibration mode).
