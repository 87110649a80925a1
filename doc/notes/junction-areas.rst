Junction capacitance left out
=============================

No device line carried asej, adej, psej or pdej. The ASAP7 cards set bulkmod = 1 but no junction
coefficients, and BSIM-CMG defaults the four areas and perimeters to zero, so every source and drain
junction had no capacitance and every block ran lighter than its circuit. Once the terms were added, with
the bands as placed before (96 fF fixed load, 10 fF unit), ``ring_high`` at ss fell from 5.72 to 5.27 GHz,
under the specification's 5.4 GHz, and ``ring_high`` at tt from 8.76 to 8.09 GHz (ring deck, revision
460755d, schematic). The ring slowed most at its fast end, where the device and plate capacitance is the
largest share of the stage load. The prescaler's highest working frequency at ss fell from 19 to 13 GHz and
its mc window from 1.55 to 1.43 clk cycles.

Every transistor line in ``spice/`` and in the block decks now carries the four terms from one rule in
``spice/junction.sp``. Each fin owns one fin pitch (27 nm) of diffusion width, and each source or drain runs
40 nm from the gate edge, so the area is nfin·27 nm × 40 nm and the perimeter nfin·27 nm + 80 nm. The gate
edge stays out of the perimeter, because BSIM-CMG counts it with CJSWGS, which the cards leave at zero.
BSIM-CMG's default coefficients then apply (CJS 5e-4 F/m², CJSWS 5e-10 F/m), so the sidewall term leads.
The benches add the rule ahead of the netlist that the sign-off hands them, and the netlist test in
``tests/spice`` fails on any device line without the four terms or with a fin count that is not its own.

The band table was placed again for the added load and for mismatch (Band table out of reach under
mismatch, Ring oscillator, Band placement), and the prescaler was resized (TSPC 2/3 prescaler).
