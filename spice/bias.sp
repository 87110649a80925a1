.subckt bias en ibias vdd vss

* enable
Nen_n enb en vss vss nmos_rvt nfin=2 l=20n
Nen_p enb en vdd vdd pmos_rvt nfin=2 l=20n

* reference branch, about 20 uA at tt
* 2 fins: the switch drops under 10 mV at 20 uA
Nsw rtop enb vdd vdd pmos_rvt nfin=2 l=20n
Rref rtop gate {11k*rfactor}
* 8 fins at 40 nm: low flicker noise, vgs near 0.45 V leaves the resistor most of the supply
Ndiode gate gate vss vss nmos_rvt nfin=8 l=40n

* output mirror, 1:1
Nout ibias gate vss vss nmos_rvt nfin=8 l=40n
* holds the mirror off while disabled
Noff gate enb vss vss nmos_rvt nfin=2 l=20n

Cw1 enb vss {cwire}
Cw2 rtop vss {cwire}
Cw3 gate vss {cwire}
Cw4 ibias vss {cwire}
.ends bias
