.subckt buffer in clk_p clk_n vdd vss

* input stage
* The ring's two dummy inverters must match this stage, so a change here must be copied there.
* The 6:9 ratio puts the trip point below mid-rail, where it centres the duty on the ring's slow
* rising edge at ss. The 15 fins keep a one-sigma threshold offset near 0.36% of duty each.
Nstage1_pu stage1 in vdd vdd pmos_rvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)}
Nstage1_pd stage1 in vss vss nmos_rvt nfin=9 l=20n asej={fin_area(9)} adej={fin_area(9)} psej={fin_perimeter(9)} pdej={fin_perimeter(9)}

* second stage
* slvt from here on, because the higher overdrive lowers the delay shift for a given threshold mismatch
Nstage2_pu stage2 stage1 vdd vdd pmos_slvt nfin=10 l=20n asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Nstage2_pd stage2 stage1 vss vss nmos_slvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}

* splitter
* the pass gate matches the inverter delay, so split_p follows stage2 and split_n is its complement
Npass_n stage2 vdd split_p vss nmos_slvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ 4 fins: delay matched to the split inverter
Npass_p stage2 vss split_p vdd pmos_slvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 3 fins: delay matched to the split inverter
Nsplit_pu split_n stage2 vdd vdd pmos_slvt nfin=5 l=20n asej={fin_area(5)} adej={fin_area(5)} psej={fin_perimeter(5)} pdej={fin_perimeter(5)} $ 5:3 pull-up keeps the odd inversion from skewing duty at ss
Nsplit_pd split_n stage2 vss vss nmos_slvt nfin=3 l=20n asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)} $ 5:3 pull-up keeps the odd inversion from skewing duty at ss

* predrivers
Npre_p_pu pre_p split_p vdd vdd pmos_slvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)} $ 14 fins: fanout 3 into the driver
Npre_p_pd pre_p split_p vss vss nmos_slvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)} $ 14 fins: fanout 3 into the driver
Npre_n_pu pre_n split_n vdd vdd pmos_slvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)} $ 14 fins: fanout 3 into the driver
Npre_n_pd pre_n split_n vss vss nmos_slvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)} $ 14 fins: fanout 3 into the driver

* crossing latch
* cross-coupled, so the two phases cross near mid-supply
Nlatch_n_pu pre_n pre_p vdd vdd pmos_slvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nlatch_n_pd pre_n pre_p vss vss nmos_slvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nlatch_p_pu pre_p pre_n vdd vdd pmos_slvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nlatch_p_pd pre_p pre_n vss vss nmos_slvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}

* output drivers
* 24:18 fins drive 20 fF with 12 to 13 ps edges at tt (buffer deck, schematic)
Ndrive_p_pu clk_p pre_p vdd vdd pmos_slvt nfin=24 l=20n asej={fin_area(24)} adej={fin_area(24)} psej={fin_perimeter(24)} pdej={fin_perimeter(24)}
Ndrive_p_pd clk_p pre_p vss vss nmos_slvt nfin=18 l=20n asej={fin_area(18)} adej={fin_area(18)} psej={fin_perimeter(18)} pdej={fin_perimeter(18)}
Ndrive_n_pu clk_n pre_n vdd vdd pmos_slvt nfin=24 l=20n asej={fin_area(24)} adej={fin_area(24)} psej={fin_perimeter(24)} pdej={fin_perimeter(24)}
Ndrive_n_pd clk_n pre_n vss vss nmos_slvt nfin=18 l=20n asej={fin_area(18)} adej={fin_area(18)} psej={fin_perimeter(18)} pdej={fin_perimeter(18)}

* wire loads
Cstage1 stage1 vss {cwire}
Cstage2 stage2 vss {cwire}
Csplit_p split_p vss {cwire}
Csplit_n split_n vss {cwire}
Cpre_p pre_p vss {cwire}
Cpre_n pre_n vss {cwire}
Cclk_p clk_p vss {cwire}
Cclk_n clk_n vss {cwire}
.ends buffer
