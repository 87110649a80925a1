.subckt window ref vhold above below vdd vss

* taps at 0.41 and 0.59 of vdd
Rtop vdd upper_tap {82k*rfactor} $ 200 kohm string: 3.5 uA at tt
Rmid upper_tap lower_tap {36k*rfactor} $ 0.18 vdd between the taps
Rbot lower_tap vss {82k*rfactor} $ same as rtop, so the taps sit symmetric about vmid
Cupper upper_tap vss {500f*cfactor} $ five times c2, so the tap moves less than vhold under the kick
Clower lower_tap vss {500f*cfactor} $ same as cupper

* decision pulse
* The comparators evaluate and reset inside the first part of the sampler's track window, so any
* charge that they kick onto vhold is shared with c1 and sampled over again before vhold is held.
* A comparator clocked for the whole high phase of ref would reset in the hold phase instead.
Nrefn ref_b ref vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: loads ref lightly
Nrefp ref_b ref vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: loads ref lightly
Nd1n late1 ref_b vss vss nmos_slvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ slvt: tracks the sampler's delay line over corners
Nd1p late1 ref_b vdd vdd pmos_slvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: weakest stage
Cd1 late1 vss {8f*cfactor} $ 8 fF: long enough for the pmos comparator to resolve 0.5 mV at tt
Nd2n late2 late1 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ sharpens the slow edge of late1
Nd2p late2 late1 vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter
Nd3n late3 late2 vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter
Nd3p late3 late2 vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter
Npa1 opening ref_b vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ nor of ref_b and late3, high while ref is new
Npa2 opening late3 vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: ends the pulse fast
Npb1 opening_top ref_b vdd vdd pmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ 4 fins: two-high stack into the first buffer
Npb2 opening late3 opening_top vdd pmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ 4 fins: two-high stack

* pulse buffers
* The wide comparators load the pulse with about 100 fins, so a taper of two inverters drives the upper
* comparator and a third drives the lower one, and ref still sees one minimum inverter.
Nopening_n opening_b opening vss vss nmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ 4 fins: fan-out of four into the pulse inverter
Nopening_p opening_b opening vdd vdd pmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ 4 fins: fan-out of four into the pulse inverter
Npulse_n pulse opening_b vss vss nmos_rvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)} $ 16 fins: upper tail, resets and dummy, and the next inverter
Npulse_p pulse opening_b vdd vdd pmos_rvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)} $ 16 fins: same as pulse_n
Npulse_b_n pulse_b pulse vss vss nmos_rvt nfin=24 l=20n asej={fin_area(24)} adej={fin_area(24)} psej={fin_perimeter(24)} pdej={fin_perimeter(24)} $ 24 fins: the lower comparator is the larger load
Npulse_b_p pulse_b pulse vdd vdd pmos_rvt nfin=24 l=20n asej={fin_area(24)} adej={fin_area(24)} psej={fin_perimeter(24)} pdej={fin_perimeter(24)} $ 24 fins: same as pulse_b_n

* upper comparator, nmos input
* The upper tap leaves an nmos pair the larger overdrive, and the pmos pair of the lower comparator
* kicks vhold with the opposite sign, so the two kicks partly cancel.
Nup_tail up_tail pulse vss vss nmos_rvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)} $ 16 fins: four fifths of one input keeps the current modest
Nup_in_hold up_x_hold vhold up_tail vss nmos_slvt nfin=20 l=20n asej={fin_area(20)} adej={fin_area(20)} psej={fin_perimeter(20)} pdej={fin_perimeter(20)} $ 20 fins: about 8 mV of offset from the pair, slvt for headroom at 0.39 V
Nup_in_tap up_x_tap upper_tap up_tail vss nmos_slvt nfin=20 l=20n asej={fin_area(20)} adej={fin_area(20)} psej={fin_perimeter(20)} pdej={fin_perimeter(20)} $ matches up_in_hold
Nup_latch_hold up_hold up_tap up_x_hold vss nmos_rvt nfin=10 l=20n asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)} $ 10 fins: half an input, so its offset referred to the input stays under the pair's
Nup_latch_tap up_tap up_hold up_x_tap vss nmos_rvt nfin=10 l=20n asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)} $ matches up_latch_hold
Nup_load_hold up_hold up_tap vdd vdd pmos_rvt nfin=10 l=20n asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)} $ 10 fins: as wide as the latch for the same reason
Nup_load_tap up_tap up_hold vdd vdd pmos_rvt nfin=10 l=20n asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)} $ matches up_load_hold
Nup_reset1 up_hold pulse vdd vdd pmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)} $ 8 fins: precharge within the track window
Nup_reset2 up_tap pulse vdd vdd pmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)} $ same as up_reset1
Nup_reset3 up_x_hold pulse vdd vdd pmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)} $ clears the pair's drains so no decision is remembered
Nup_reset4 up_x_tap pulse vdd vdd pmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)} $ clears the pair's drains so no decision is remembered
Nup_reset5 up_tail pulse vdd vdd pmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ holds the tail at vdd, so the pair has no channel in the hold phase

* upper kick cancellation
* The dummy has the input's gate, type and size, and its channel forms exactly when the input's goes, so the
* charge that the wide pair takes from vhold is returned at each edge. Without it an eightfold first cut left 0.2 mV at tt.
Nup_dummy pulse vhold pulse vss nmos_slvt nfin=20 l=20n asej={fin_area(20)} adej={fin_area(20)} psej={fin_perimeter(20)} pdej={fin_perimeter(20)} $ matches up_in_hold, drain and source on pulse

* upper decision latch
* Inverters buffer the comparator's outputs, so their load does not change with the latch's state.
* A nand latch loaded them straight and gave the comparator 5 mV of hysteresis.
Nup_set_n up_set up_hold vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter, same load on both outputs
Nup_set_p up_set up_hold vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter
Nup_clear_n up_clear up_tap vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter, same load on both outputs
Nup_clear_p up_clear up_tap vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter
Nup_qb_p1 up_qb_stack up_set vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nor
Nup_qb_p2 up_qb up_q up_qb_stack vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nor
Nup_qb_n1 up_qb up_set vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nor
Nup_qb_n2 up_qb up_q vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nor
Nup_q_p1 up_q_stack up_clear vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nor
Nup_q_p2 up_q up_qb up_q_stack vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nor
Nup_q_n1 up_q up_clear vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nor
Nup_q_n2 up_q up_qb vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nor
Nabove_n above up_qb vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives the logic's input and wire
Nabove_p above up_qb vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives the logic's input and wire

* lower comparator, pmos input
Nlow_tail low_tail pulse_b vdd vdd pmos_rvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)} $ 16 fins: two thirds of one input keeps the current modest
Nlow_in_hold low_x_hold vhold low_tail vdd pmos_slvt nfin=24 l=20n asej={fin_area(24)} adej={fin_area(24)} psej={fin_perimeter(24)} pdej={fin_perimeter(24)} $ 24 fins: wider than the upper pair, since the pmos latch adds more offset, slvt for headroom at 0.27 V
Nlow_in_tap low_x_tap lower_tap low_tail vdd pmos_slvt nfin=24 l=20n asej={fin_area(24)} adej={fin_area(24)} psej={fin_perimeter(24)} pdej={fin_perimeter(24)} $ matches low_in_hold
Nlow_latch_hold low_hold low_tap low_x_hold vdd pmos_rvt nfin=12 l=20n asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)} $ 12 fins: half an input
Nlow_latch_tap low_tap low_hold low_x_tap vdd pmos_rvt nfin=12 l=20n asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)} $ matches low_latch_hold
Nlow_load_hold low_hold low_tap vss vss nmos_rvt nfin=12 l=20n asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)} $ 12 fins: as wide as the latch
Nlow_load_tap low_tap low_hold vss vss nmos_rvt nfin=12 l=20n asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)} $ matches low_load_hold
Nlow_reset1 low_hold pulse_b vss vss nmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)} $ 8 fins: discharge within the track window
Nlow_reset2 low_tap pulse_b vss vss nmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)} $ same as low_reset1
Nlow_reset3 low_x_hold pulse_b vss vss nmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)} $ clears the pair's drains so no decision is remembered
Nlow_reset4 low_x_tap pulse_b vss vss nmos_rvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)} $ clears the pair's drains so no decision is remembered
Nlow_reset5 low_tail pulse_b vss vss nmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ holds the tail at vss, so the pair has no channel in the hold phase

* lower kick cancellation
Nlow_dummy pulse_b vhold pulse_b vdd pmos_slvt nfin=24 l=20n asej={fin_area(24)} adej={fin_area(24)} psej={fin_perimeter(24)} pdej={fin_perimeter(24)} $ matches low_in_hold, drain and source on pulse_b

* lower decision latch
Nlow_set_n low_set_b low_hold vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter, same load on both outputs
Nlow_set_p low_set_b low_hold vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter
Nlow_clear_n low_clear_b low_tap vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter, same load on both outputs
Nlow_clear_p low_clear_b low_tap vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter
Nlow_q_n1 low_q low_set_b low_q_stack vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nand
Nlow_q_n2 low_q_stack low_qb vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nand
Nlow_q_p1 low_q low_set_b vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nand
Nlow_q_p2 low_q low_qb vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nand
Nlow_qb_n1 low_qb low_clear_b low_qb_stack vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nand
Nlow_qb_n2 low_qb_stack low_q vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nand
Nlow_qb_p1 low_qb low_clear_b vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nand
Nlow_qb_p2 low_qb low_q vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum nand
Nbelow_n below low_qb vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives the logic's input and wire
Nbelow_p below low_qb vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives the logic's input and wire

* wire loads
Cw_upper upper_tap vss {cwire}
Cw_lower lower_tap vss {cwire}
Cw_ref_b ref_b vss {cwire}
Cw_late1 late1 vss {cwire}
Cw_late2 late2 vss {cwire}
Cw_late3 late3 vss {cwire}
Cw_opening opening vss {cwire}
Cw_opening_top opening_top vss {cwire}
Cw_opening_b opening_b vss {cwire}
Cw_pulse pulse vss {cwire}
Cw_pulse_b pulse_b vss {cwire}
Cw_up_tail up_tail vss {cwire}
Cw_up_x_hold up_x_hold vss {cwire}
Cw_up_x_tap up_x_tap vss {cwire}
Cw_up_hold up_hold vss {cwire}
Cw_up_tap up_tap vss {cwire}
Cw_up_set up_set vss {cwire}
Cw_up_clear up_clear vss {cwire}
Cw_up_qb_stack up_qb_stack vss {cwire}
Cw_up_q_stack up_q_stack vss {cwire}
Cw_up_q up_q vss {cwire}
Cw_up_qb up_qb vss {cwire}
Cw_above above vss {cwire}
Cw_low_tail low_tail vss {cwire}
Cw_low_x_hold low_x_hold vss {cwire}
Cw_low_x_tap low_x_tap vss {cwire}
Cw_low_hold low_hold vss {cwire}
Cw_low_tap low_tap vss {cwire}
Cw_low_set_b low_set_b vss {cwire}
Cw_low_clear_b low_clear_b vss {cwire}
Cw_low_q_stack low_q_stack vss {cwire}
Cw_low_qb_stack low_qb_stack vss {cwire}
Cw_low_q low_q vss {cwire}
Cw_low_qb low_qb vss {cwire}
Cw_below below vss {cwire}
.ends window
