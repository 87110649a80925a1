.subckt johnson_flop d clock q vdd vss
* sample while the clock is low
* the clocked pmos sits next to latch, so a late change of d cannot share charge onto it
Nsamplep1 top d vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to follow d
Nsamplep2 latch clock top vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to follow d
Nsamplen latch d vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to follow d

* evaluate on the rising edge
Nprechargep dynamic clock vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to precharge
Nevaluaten1 dynamic latch stack vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: discharges dynamic ahead of the output stage
Nevaluaten2 stack clock vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: matches nevaluaten1

* output
Noutp q dynamic vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives the next flop and a synchroniser
Noutn1 q clock hold vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: weaker than the evaluate pair to keep the edge dip small
Noutn2 hold dynamic vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: matches noutn1

Ctop top vss {cwire}
Clatch latch vss {cwire}
Cdynamic dynamic vss {cwire}
Cstack stack vss {cwire}
Chold hold vss {cwire}
Cq q vss {cwire}
.ends johnson_flop

.subckt johnson_flop_oai a b c clock q vdd vss
* sample not(a and (b or c)) while the clock is low
* the clocked pmos sits next to latch, so a late input change cannot share charge onto it
Nsamplep1 top a vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to follow the inputs
Nsamplep2 series b vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to follow the inputs
Nsamplep3 top c series vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to follow the inputs
Nsamplep4 latch clock top vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to follow the inputs
Nsamplen1 latch a branch vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to follow the inputs
Nsamplen2 branch b vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to follow the inputs
Nsamplen3 branch c vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to follow the inputs

* evaluate on the rising edge
Nprechargep dynamic clock vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: has the whole low phase to precharge
Nevaluaten1 dynamic latch stack vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: discharges dynamic ahead of the output stage
Nevaluaten2 stack clock vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: matches nevaluaten1

* output
Noutp q dynamic vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives the output inverter and the next flop
Noutn1 q clock hold vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: weaker than the evaluate pair to keep the edge dip small
Noutn2 hold dynamic vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: matches noutn1

Ctop top vss {cwire}
Cseries series vss {cwire}
Clatch latch vss {cwire}
Cbranch branch vss {cwire}
Cdynamic dynamic vss {cwire}
Cstack stack vss {cwire}
Chold hold vss {cwire}
Cq q vss {cwire}
.ends johnson_flop_oai

.subckt johnson fdiv phase0 phase1 phase2 phase3 phase4 vdd vss
* every flop inverts, so flops 1 and 3 hold the complement of their phase
* flop 3 loads phase2 and (phase1 or phase3) in place of phase2, which brings
* each of the 22 states off the cycle onto it within 10 edges
Xflop0 phase4 clock phase0 vdd vss johnson_flop
Xflop1 phase0 clock state1 vdd vss johnson_flop
Xflop2 state1 clock phase2 vdd vss johnson_flop
Xflop3 phase2 phase1 phase3 clock state3 vdd vss johnson_flop_oai
Xflop4 state3 clock phase4 vdd vss johnson_flop

* clock buffer
Nclockbarp clockbar fdiv vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: only drives the second inverter
Nclockbarn clockbar fdiv vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: only drives the second inverter
Nclockp clock clockbar vdd vdd pmos_rvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 3 fins: sharpens the edge on 25 fins of flop gates
Nclockn clock clockbar vss vss nmos_rvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 3 fins: sharpens the edge on 25 fins of flop gates

* odd phases
Nphase1p phase1 state1 vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives a synchroniser and the flop 3 gate
Nphase1n phase1 state1 vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives a synchroniser and the flop 3 gate
Nphase3p phase3 state3 vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives a synchroniser and the flop 3 gate
Nphase3n phase3 state3 vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives a synchroniser and the flop 3 gate

Cclockbar clockbar vss {cwire}
Cclock clock vss {cwire}
Cphase1 phase1 vss {cwire}
Cphase3 phase3 vss {cwire}
.ends johnson
