Junction capacitance left out
=============================

No device line carried asej, adej, psej or pdej. The ASAP7 cards set bulkmod = 1 but no junction
coefficients, and BSIM-CMG defaults the four areas and perimeters to zero, so every source and drain junction
had no capacitance at all and every block ran lighter than its circuit. The ring deck showed the cost once
the terms were added (schematic, ``benches/ring.sp``, bands as placed before): ring_high at ss fell from
5.72 to 5.27 GHz, under the 5.4 GHz row, and ring_high at tt from 8.76 to 8.09 GHz. The prescaler's fmax
at ss fell from 19 to 13 GHz and its mc window from 1.55 to 1.43 clk cycles.

Every transistor line in ``spice/`` and in the block decks now carries the four terms from one rule in
``spice/junction.sp``. Each fin owns one fin pitch (27 nm) of diffusion width, and each source or drain
runs 40 nm from the gate edge, so the area is nfin·27 nm × 40 nm and the perimeter nfin·27 nm + 80 nm.
The gate edge stays out of the perimeter, because BSIM-CMG counts it with CJSWGS, which the cards leave at
zero. BSIM-CMG's default coefficients then apply (CJS 5e-4 F/m², CJSWS 5e-10 F/m), so the sidewall term
leads. The benches add the rule ahead of the netlist that the sign-off hands them, and
``tests/test_netlists.py`` fails on any device line without the four terms or with a fin count that is not
its own. The bands were placed again and the prescaler resized for the added load.
