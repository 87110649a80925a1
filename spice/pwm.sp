.subckt pwm up en vpwm vdd vss

* input and enable inverters
* 4 fins: the pfd sees one small gate
Nup_n upb up vss vss nmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nup_p upb up vdd vdd pmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nen_n enb en vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nen_p enb en vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}

* tristate output stage
* 8 fins a device: two in series give about 550 ohm, under 5% of r1, so the swing stays rail to rail
Nout_p1 pstack enb vdd vdd pmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Nout_p2 vpwm upb pstack vdd pmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Nout_n2 vpwm upb nstack vss nmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Nout_n1 nstack en vss vss nmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}

Cw1 upb vss {cwire}
Cw2 enb vss {cwire}
Cw3 pstack vss {cwire}
Cw4 nstack vss {cwire}
Cw5 vpwm vss {cwire}
.ends pwm
