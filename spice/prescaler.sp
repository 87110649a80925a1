.subckt prescaler clk mc out vdd vss
* first flop, q1 becomes not (q1 or q2 and mc)
* mc is sampled on the second rising clk edge after the one that raises out. It may change
* from the rising edge of out on and must settle within 1.5 clk cycles of it. The slower
* direction is mc falling, which has 249 ps at ss and 6.5 GHz, and 238 ps with the junction
* estimate doubled (prescaler bench, schematic).
Np1 a1t q2 vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: top of the three-high pull-up that sets the mc setup time
Np2 a1t mc vdd vdd pmos_rvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)} $ 6 fins: with np3, charges the junctions of a1t, a1m and a1 in time for a late falling mc
Np3 a1m q1 a1t vdd pmos_rvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)} $ 6 fins: middle of the three-high pull-up, widened with np2 for the mc window
Np4 a1 clk a1m vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: eight such clk gates load clk with at most 0.80 fF (ff, prescaler bench, schematic)
Nn1 a1 q1 vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: pulls a1 down within the clk high phase
* q2 is kept off a1 because the q2 node floats while clk is low and a1 swings rail to rail.
* a1s floats at the operating point when mc and q2 are low, and left free it sent the ff
* operating point to nan, so the deck starts from uic with every dynamic node set.
Nn2 a1 mc a1s vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: two-high pull-down, same as the pull-up
Nn3 a1s q2 vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: two-high pull-down, same as the pull-up
Np5 b1 clk vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: precharges b1 in the low phase
Nn4 b1 a1 b1s vss nmos_rvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 3 fins: two-high discharge of b1 starts the clk-to-out delay, which the mc window loses
Nn5 b1s clk vss vss nmos_rvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 3 fins: matches nn4, for one more fin of clk load
Np6 q1 b1 vdd vdd pmos_rvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)} $ 6 fins: raises q1 into the buffer and four feedback gates, on the clk-to-out path
Nn6 q1 clk q1s vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: two-high pull-down balanced against np6
Nn7 q1s b1 vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: two-high pull-down balanced against np6

* second flop, q2 becomes q1
Np7 a2t q1b vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: charges a2 in half a cycle through np8
Np8 a2 clk a2t vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: same clk load as the first flop
Nn8 a2 q1b vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: matched to the first flop
Np9 b2 clk vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: precharges b2 in the low phase
Nn9 b2 a2 b2s vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: two-high discharge of b2
Nn10 b2s clk vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: two-high discharge of b2
Np10 q2 b2 vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives the two q2 gates of the first flop
Nn11 q2 clk q2s vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: two-high pull-down balanced against np10
Nn12 q2s b2 vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: two-high pull-down balanced against np10

* output buffer
Np11 q1b q1 vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: only the falling out edge waits on it, so it stays small to spare q1
Nn13 q1b q1 vss vss nmos_rvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)} $ 6 fins: pulls q1b down for the rising out edge, which starts the mc window
Np12 out q1b vdd vdd pmos_rvt nfin=10 l=20n asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)} $ 10 fins: its rising edge starts the mc window, 8.4 ps into 2 fF and the counter inverter (ss, prescaler bench, schematic)
Nn14 out q1b vss vss nmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ 4 fins: 17 ps fall into the same load (ss, prescaler bench, schematic)

* wire load
Ca1t a1t vss {cwire}
Ca1m a1m vss {cwire}
Ca1 a1 vss {cwire}
Ca1s a1s vss {cwire}
Cb1 b1 vss {cwire}
Cb1s b1s vss {cwire}
Cq1 q1 vss {cwire}
Cq1s q1s vss {cwire}
Ca2t a2t vss {cwire}
Ca2 a2 vss {cwire}
Cb2 b2 vss {cwire}
Cb2s b2s vss {cwire}
Cq2 q2 vss {cwire}
Cq2s q2s vss {cwire}
Cq1b q1b vss {cwire}
Cout out vss {cwire}
.ends prescaler
