.subckt bias en ibias vdd vss

* enable
Nen_n enb en vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nen_p enb en vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}

* reference branch, about 76 uA at tt
* The branch runs at four times the output current, so its own noise reaches the output divided by four
* in power. The resistor takes most of the supply, which keeps the current set by it rather than by vt.
* 8 fins: the switch drops about 20 mV at 76 uA
Nsw rtop enb vdd vdd pmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Rref rtop gate {3.75k*rfactor}
* 256 fins at 160 nm: four times the output device, for a 4:1 mirror at equal current density
Ndiode gate gate vss vss nmos_rvt nfin=256 l=160n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}

* output mirror, 1:4
* 64 fins hold the threshold spread near 3 mV one sigma, and the long gate lowers gm/id to about 24/V,
* since this one current sets every band of the ring
Nout ibias gate vss vss nmos_rvt nfin=64 l=160n asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
* holds the mirror off while disabled
Noff gate enb vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}

Cw1 enb vss {cwire}
Cw2 rtop vss {cwire}
Cw3 gate vss {cwire}
Cw4 ibias vss {cwire}
.ends bias
