.subckt pfd_edge clock reset out outbar vdd vss
* arm while the clock is low
Nchargep head reset vdd vdd pmos_lvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: rearms soon after reset to narrow the blind zone
Nclockp arm clock head vdd pmos_lvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: rearms soon after reset to narrow the blind zone
Nclearn arm reset vss vss nmos_lvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: clears arm early in the reset pulse

* evaluate on the rising edge
Nrestorep outbar arm vdd vdd pmos_lvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: ends the reset pulse
Nevaluaten outbar clock stack vss nmos_lvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 3 fins: edge to outbar fast against nkeepp
Narmn stack arm vss vss nmos_lvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 3 fins: matches nevaluaten

* output
Noutp out outbar vdd vdd pmos_lvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 3 fins: drives the 4-fin pwm input fast
Noutn out outbar vss vss nmos_lvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: falling edge is not timing critical

* Keep outbar static. It floats at dc and through long up pulses, and without a
* keeper the operating point does not converge at ff.
Nkeepp outbar out vdd vdd pmos_lvt nfin=1 l=40n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ long: loses to the evaluate stack
Nkeepn outbar out vss vss nmos_lvt nfin=1 l=40n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ long: loses to nrestorep

Chead head vss {cwire}
Carm arm vss {cwire}
Coutbar outbar vss {cwire}
Cstack stack vss {cwire}
Cout out vss {cwire}
.ends pfd_edge

.subckt pfd ref fb up dn early vdd vss
Xup ref reset up upbar vdd vss pfd_edge
Xdn fb reset dn dnbar vdd vss pfd_edge

* reset when both are high
Nresetp1 resetstack upbar vdd vdd pmos_lvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: series pair drives both nclearn
Nresetp2 reset dnbar resetstack vdd pmos_lvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: series pair drives both nclearn
Nresetn1 reset upbar vss vss nmos_lvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: ending the pulse is not critical
Nresetn2 reset dnbar vss vss nmos_lvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: ending the pulse is not critical

* early flop, dn sampled on the ref edge
Nsamplep1 samplehead dn vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: loads dn lightly
Nsamplep2 sample ref samplehead vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: loads ref lightly
Nsamplen sample dn vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: loads dn lightly
Nlatchp latch ref vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: precharge has the low phase
Nlatchn1 latch sample latchstack vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: latch must fall before earlybar glitches
Nlatchn2 latchstack ref vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: latch must fall before earlybar glitches
Nholdp earlybar latch vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: early only has to settle within a period
Nholdn1 earlybar ref holdstack vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: stack must beat nearlykeepp
Nholdn2 holdstack latch vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: stack must beat nearlykeepp
Nearlyp early earlybar vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: drives a 2-fin inverter
Nearlyn early earlybar vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: drives a 2-fin inverter

* keep earlybar through the low phase
Nearlykeepp earlybar early vdd vdd pmos_rvt nfin=1 l=40n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ long: weak against the hold stack
Nearlykeepn earlybar early vss vss nmos_rvt nfin=1 l=40n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ long: weak against nholdp

Cresetstack resetstack vss {cwire}
Creset reset vss {cwire}
Csamplehead samplehead vss {cwire}
Csample sample vss {cwire}
Clatch latch vss {cwire}
Clatchstack latchstack vss {cwire}
Cearlybar earlybar vss {cwire}
Choldstack holdstack vss {cwire}
Cearly early vss {cwire}
.ends pfd
