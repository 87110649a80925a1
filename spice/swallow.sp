.subckt swallow_capture sample clk q vdd vss
* evaluate on the rising edge
Nprecharge dynamic clk vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to precharge
Nevaluate1 dynamic sample stack vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: empties dynamic ahead of the output stage
Nevaluate2 stack clk vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: matches nevaluate1

* output
Npull q dynamic vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives the next stage and the output gates
Nhold1 q clk hold vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: weaker than the evaluate pair to keep the edge dip small
Nhold2 hold dynamic vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: matches nhold1

Cdynamic dynamic vss {cwire}
Cstack stack vss {cwire}
Chold hold vss {cwire}
Cq q vss {cwire}
.ends swallow_capture

.subckt swallow clk ratio0 ratio1 cal rst mc fdiv vdd vss
* stage 1 samples not(cal & s1 + calb & q4 & (s3 + s2 & (ratio0 + ratio1)))
* Every stage inverts, so s1 and s3 carry q1 and q3 while s2 and s4 carry the complements of q2 and q4.
* The s2 term breaks the illegal cycle of eight that a plain twisted ring keeps and that cal mode leaves behind.
* calb removes the ring term in cal mode, so the first period after rst is already four.
Np1 top1 cal vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static, on in every counting mode
Np2 top1 s1 vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Np3 mid1 calb top1 vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static
Np4 mid1 q4 top1 vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Np5 ratioseries ratio0 top1 vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static
Np6 branch1 ratio1 ratioseries vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static
Np7 branch1 s2 top1 vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Np8 mid1 s3 branch1 vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Np9 sample1 clk mid1 vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Nn1 sample1 cal toggle1 vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Nn2 toggle1 s1 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Nn3 sample1 q4 enable1 vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Nn4 enable1 calb ring1 vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static
Nn5 ring1 s3 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Nn6 ring1 s2 ratiosum vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Nn7 ratiosum ratio0 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static
Nn8 ratiosum ratio1 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static
Xcapture1 sample1 clk s1 vdd vss swallow_capture

* stage 2 samples not(s1 + rst)
* Reset forces q2 high and the ring flushes to state 0111 with fdiv low. It is synchronous, so clk must run while rst is high.
Np10 top2 rst vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static
Np11 mid2 s1 top2 vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Np12 sample2 clk mid2 vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Nn9 sample2 s1 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Nn10 sample2 rst vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static
Xcapture2 sample2 clk s2 vdd vss swallow_capture

* stage 3
Np13 mid3 s2 vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Np14 sample3 clk mid3 vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Nn11 sample3 s2 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Xcapture3 sample3 clk s3 vdd vss swallow_capture

* stage 4
Np15 mid4 s3 vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Np16 sample4 clk mid4 vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Nn12 sample4 s3 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: the whole low phase to settle
Xcapture4 sample4 clk s4 vdd vss swallow_capture

* q4 and calb for stage 1
Np17 q4 s4 vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: loads only stage 1
Nn13 q4 s4 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: loads only stage 1
Np18 calb cal vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static
Nn14 calb cal vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: static

* fdiv rises as q3 falls
Np19 fdiv s3 vdd vdd pmos_rvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 3 fins: drives the 4/4 inverter and 1 fF of the pfd and johnson inputs
Nn15 fdiv s3 vss vss nmos_rvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 3 fins: drives the 4/4 inverter and 1 fF of the pfd and johnson inputs

* mc is high in state 0001 when ratio0 and cal are low
Np20 mctop ratio0 vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: four in series must raise mc early in the cycle
Np21 mcmid cal mctop vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: four in series must raise mc early in the cycle
Np22 mcbot s4 mcmid vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: four in series must raise mc early in the cycle
Np23 mc s3 mcbot vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: four in series must raise mc early in the cycle
Nn16 mc ratio0 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: mc has a whole cycle to fall
Nn17 mc cal vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: mc has a whole cycle to fall
Nn18 mc s4 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: mc has a whole cycle to fall
Nn19 mc s3 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: mc has a whole cycle to fall

Ctop1 top1 vss {cwire}
Cmid1 mid1 vss {cwire}
Cratioseries ratioseries vss {cwire}
Cbranch1 branch1 vss {cwire}
Csample1 sample1 vss {cwire}
Ctoggle1 toggle1 vss {cwire}
Cenable1 enable1 vss {cwire}
Cring1 ring1 vss {cwire}
Cratiosum ratiosum vss {cwire}
Ctop2 top2 vss {cwire}
Cmid2 mid2 vss {cwire}
Csample2 sample2 vss {cwire}
Cmid3 mid3 vss {cwire}
Csample3 sample3 vss {cwire}
Cmid4 mid4 vss {cwire}
Csample4 sample4 vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cs4 s4 vss {cwire}
Cq4 q4 vss {cwire}
Ccalb calb vss {cwire}
Cmctop mctop vss {cwire}
Cmcmid mcmid vss {cwire}
Cmcbot mcbot vss {cwire}
Cmc mc vss {cwire}
Cfdiv fdiv vss {cwire}
.ends swallow
