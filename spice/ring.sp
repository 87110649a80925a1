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
* 1250 fins, about 39 times the 32-fin output diode of the v-to-i: wide enough that the starving trims the
* delay rather than sets it
Nfoot foot vn vss vss nmos_rvt nfin=1250 l=40n asej={fin_area(1250)} adej={fin_area(1250)} psej={fin_perimeter(1250)} pdej={fin_perimeter(1250)}
Nhead head vp vdd vdd pmos_rvt nfin=1250 l=40n asej={fin_area(1250)} adej={fin_area(1250)} psej={fin_perimeter(1250)} pdej={fin_perimeter(1250)}
Cfoot foot vss {cwire}
Chead head vss {cwire}

* inverter
* 320 fins, a quarter of the starving devices
Nn out in foot vss nmos_rvt nfin=320 l=40n asej={fin_area(320)} adej={fin_area(320)} psej={fin_perimeter(320)} pdej={fin_perimeter(320)}
Np out in head vdd pmos_rvt nfin=320 l=40n asej={fin_area(320)} adej={fin_area(320)} psej={fin_perimeter(320)} pdej={fin_perimeter(320)}
* 84 fF: with the junctions of the inverter, the next gate and the open plates, it sets the fastest band,
* which must clear 5.4 GHz at ss, and 5.3125 GHz there on the slowest mismatch seed
Cfixed out vss {84f*cfactor}

* band bank
* A low band bit closes its switch and puts the capacitor on the stage, so
* code 31 is the fastest band. The resistors hold an open plate near vss,
* where its switch cannot clamp it, and give every plate a dc path.
* 12 slvt fins per 12 fF: about 7.5 ps switch time constant. A closed bank then adds a little less than
* its full capacitance at the fast end, which trims the largest band steps.
Nswitch0 plate0 band0 vdd vdd pmos_slvt nfin=12 l=20n asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nswitch1 plate1 band1 vdd vdd pmos_slvt nfin=24 l=20n asej={fin_area(24)} adej={fin_area(24)} psej={fin_perimeter(24)} pdej={fin_perimeter(24)}
Nswitch2 plate2 band2 vdd vdd pmos_slvt nfin=48 l=20n asej={fin_area(48)} adej={fin_area(48)} psej={fin_perimeter(48)} pdej={fin_perimeter(48)}
Nswitch3 plate3 band3 vdd vdd pmos_slvt nfin=96 l=20n asej={fin_area(96)} adej={fin_area(96)} psej={fin_perimeter(96)} pdej={fin_perimeter(96)}
Nswitch4 plate4 band4 vdd vdd pmos_slvt nfin=192 l=20n asej={fin_area(192)} adej={fin_area(192)} psej={fin_perimeter(192)} pdej={fin_perimeter(192)}
* 12 fF unit: the widest table whose largest step stays under 6% at ss
Cband0 out plate0 {12f*cfactor}
Cband1 out plate1 {24f*cfactor}
Cband2 out plate2 {48f*cfactor}
Cband3 out plate3 {96f*cfactor}
Cband4 out plate4 {192f*cfactor}
* 1 Mohm per 12 fF: an open plate settles in about 12 ns after a band change
Rplate0 plate0 vss {1meg*rfactor}
Rplate1 plate1 vss {500k*rfactor}
Rplate2 plate2 vss {250k*rfactor}
Rplate3 plate3 vss {125k*rfactor}
Rplate4 plate4 vss {62.5k*rfactor}
Cplate0 plate0 vss {cwire}
Cplate1 plate1 vss {cwire}
Cplate2 plate2 vss {cwire}
Cplate3 plate3 vss {cwire}
Cplate4 plate4 vss {cwire}
.ends ring_stage
