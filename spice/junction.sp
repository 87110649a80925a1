* junction areas and perimeters, one rule for every device
* Each fin owns one fin pitch (27 nm) of diffusion width, and each source or drain runs 40 nm from the gate
* edge to the diffusion break. The gate edge stays out of the perimeter, because BSIM-CMG counts it apart.
* The kit's cards set no junction coefficients, so BSIM-CMG's defaults apply (CJS 5e-4 F/m2, CJSWS 5e-10 F/m).
* junction_scale multiplies every area and perimeter. Junction capacitance is CJS times area plus CJSWS times
* perimeter, so a scale of 2 gives exactly the capacitance of doubled coefficients, and doubles the junction
* leakage too. The last .param of a deck wins, so a scale set before this file is overridden by the default.
.param junction_scale=1
.func fin_area(fins) {junction_scale*fins*27n*40n}
.func fin_perimeter(fins) {junction_scale*(fins*27n+80n)}
