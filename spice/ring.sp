.subckt ring vn vp band0 band1 band2 band3 band4 out div vdd vss

* stages
Xstage1 ring3 out vn vp band0 band1 band2 band3 band4 vdd vss ring_stage
Xstage2 out ring2 vn vp band0 band1 band2 band3 band4 vdd vss ring_stage
Xstage3 ring2 ring3 vn vp band0 band1 band2 band3 band4 vdd vss ring_stage
Cout out vss {cwire}
Cring2 ring2 vss {cwire}
Cring3 ring3 vss {cwire}

* divider tap
* 9:6 fins: the same inverter that the output buffer places on out
Ndivn div ring2 vss vss nmos_rvt nfin=9 l=20n asej={fin_area(9)} adej={fin_area(9)} psej={fin_perimeter(9)} pdej={fin_perimeter(9)}
Ndivp div ring2 vdd vdd pmos_rvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)}
Cdiv div vss {cwire}

* dummy tap
* 9:6 fins: matches the div tap, so ring3 is loaded like out and ring2
Ndummyn dummy ring3 vss vss nmos_rvt nfin=9 l=20n asej={fin_area(9)} adej={fin_area(9)} psej={fin_perimeter(9)} pdej={fin_perimeter(9)}
Ndummyp dummy ring3 vdd vdd pmos_rvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)}
* 1 fF: stands in for the prescaler input on div
Cdummy dummy vss {1f*cfactor}
Cdummywire dummy vss {cwire}
.ends ring

.subckt ring_stage in out vn vp band0 band1 band2 band3 band4 vdd vss

* starving devices
* 625 fins, four times the inverter, so that starving trims the stage delay rather than sets it
Nfoot foot vn vss vss nmos_rvt nfin=625 l=40n asej={fin_area(625)} adej={fin_area(625)} psej={fin_perimeter(625)} pdej={fin_perimeter(625)}
Nhead head vp vdd vdd pmos_rvt nfin=625 l=40n asej={fin_area(625)} adej={fin_area(625)} psej={fin_perimeter(625)} pdej={fin_perimeter(625)}
Cfoot foot vss {cwire}
Chead head vss {cwire}

* inverter
* 160 fins at twice the minimum length: about 1.0 mW for the ring at tt near 5 GHz
Nn out in foot vss nmos_rvt nfin=160 l=40n asej={fin_area(160)} adej={fin_area(160)} psej={fin_perimeter(160)} pdej={fin_perimeter(160)}
Np out in head vdd pmos_rvt nfin=160 l=40n asej={fin_area(160)} adej={fin_area(160)} psej={fin_perimeter(160)} pdej={fin_perimeter(160)}
* 39 fF: with the junctions of the inverter, the next gate and the open plates, it sets the fastest band,
* which must clear 5.4 GHz at ss with the junction estimate doubled
Cfixed out vss {39f*cfactor}

* band bank
* A low band bit closes its switch and puts the capacitor on the stage, so
* code 31 is the fastest band. The resistors hold an open plate near vss,
* where its switch cannot clamp it, and give every plate a dc path.
* about one slvt fin per fF: a switch time constant near 7.5 ps, so a closed bank adds a little less than
* its full capacitance at the fast end, which trims the largest band steps
Nswitch0 plate0 band0 vdd vdd pmos_slvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)}
Nswitch1 plate1 band1 vdd vdd pmos_slvt nfin=12 l=20n asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nswitch2 plate2 band2 vdd vdd pmos_slvt nfin=24 l=20n asej={fin_area(24)} adej={fin_area(24)} psej={fin_perimeter(24)} pdej={fin_perimeter(24)}
Nswitch3 plate3 band3 vdd vdd pmos_slvt nfin=48 l=20n asej={fin_area(48)} adej={fin_area(48)} psej={fin_perimeter(48)} pdej={fin_perimeter(48)}
Nswitch4 plate4 band4 vdd vdd pmos_slvt nfin=96 l=20n asej={fin_area(96)} adej={fin_area(96)} psej={fin_perimeter(96)} pdej={fin_perimeter(96)}
* 5.8 fF unit: the largest step stays under 6% at ss with the smaller fixed load
Cband0 out plate0 {5.8f*cfactor}
Cband1 out plate1 {11.6f*cfactor}
Cband2 out plate2 {23.2f*cfactor}
Cband3 out plate3 {46.4f*cfactor}
Cband4 out plate4 {92.8f*cfactor}
* 2 Mohm per unit: an open plate settles in about 12 ns after a band change
Rplate0 plate0 vss {2meg*rfactor}
Rplate1 plate1 vss {1meg*rfactor}
Rplate2 plate2 vss {500k*rfactor}
Rplate3 plate3 vss {250k*rfactor}
Rplate4 plate4 vss {125k*rfactor}
Cplate0 plate0 vss {cwire}
Cplate1 plate1 vss {cwire}
Cplate2 plate2 vss {cwire}
Cplate3 plate3 vss {cwire}
Cplate4 plate4 vss {cwire}
.ends ring_stage
