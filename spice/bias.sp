.subckt bias en ibias vdd vss

* enable
Nen_n enb en vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nen_p enb en vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}

* reference branch
* The current is (vdd - vgs - switch drop)/R, with vgs at 323, 348 and 362 mV and 50, 40 and 36 mV across
* the switch at ss, tt and ff. The resistor takes only 44 to 46% of the supply, so the branch runs 59, 76
* and 103 uA. It runs at four times the output current, so its own noise reaches the output divided by four
* in power.
* 16 fins: the switch drops about 20 mV at 76 uA
Nsw rtop enb vdd vdd pmos_rvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Rref rtop gate {4.1k*rfactor}
* four times the output device, for a 4:1 mirror at equal current density
Ndiode gate gate vss vss nmos_rvt nfin=1024 l=640n asej={fin_area(1024)} adej={fin_area(1024)} psej={fin_perimeter(1024)} pdej={fin_perimeter(1024)}

* output mirror, 1:4, giving 15.2, 19.3 and 26.0 uA at ss, tt and ff
* This one current sets every band of the ring. 256 fins hold the threshold spread to 1.6 mV one sigma,
* and the 640 nm gate lowers gm/id to about 16/V, so one sigma of current is under 3%.
Nout ibias gate vss vss nmos_rvt nfin=256 l=640n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
* holds the mirror off while disabled
Noff gate enb vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}

Cw1 enb vss {cwire}
Cw2 rtop vss {cwire}
Cw3 gate vss {cwire}
Cw4 ibias vss {cwire}
.ends bias
