.subckt bias en ibias vdd vss

* enable
Nen_n enb en vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nen_p enb en vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}

* reference branch, about 20 uA at tt
* 2 fins: the switch drops under 10 mV at 20 uA
Nsw rtop enb vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Rref rtop gate {11k*rfactor}
* 8 fins at 40 nm: low flicker noise, vgs near 0.45 V leaves the resistor most of the supply
Ndiode gate gate vss vss nmos_rvt nfin=8 l=40n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}

* output mirror, 1:1
Nout ibias gate vss vss nmos_rvt nfin=8 l=40n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
* holds the mirror off while disabled
Noff gate enb vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}

Cw1 enb vss {cwire}
Cw2 rtop vss {cwire}
Cw3 gate vss {cwire}
Cw4 ibias vss {cwire}
.ends bias
