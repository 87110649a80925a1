* kit INVx1 sizing, 3 fins unless an instance sets fins
.subckt bench_inverter in out vdd vss fins=3
Nn out in vss vss nmos_rvt nfin={fins} l=20n asej={fin_area(fins)} adej={fin_area(fins)} psej={fin_perimeter(fins)} pdej={fin_perimeter(fins)}
Np out in vdd vdd pmos_rvt nfin={fins} l=20n asej={fin_area(fins)} adej={fin_area(fins)} psej={fin_perimeter(fins)} pdej={fin_perimeter(fins)}
.ends bench_inverter
