.subckt vtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias en vn vp vdd vss

* input copy
* The centre current sets every band of the ring, so its copies carry 150 mV of degeneration. That also
* halves the resistor's own noise against the former 100 mV.
* 150 mV at 19.5 uA
Rbias_deg vdd bias_deg {7700*rfactor}
Cw_bias_deg bias_deg vss {cwire}
Nbias ibias ibias bias_deg vdd pmos_slvt nfin=64 l=40n asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
* 368 fins: about 107 uA at tt, the half-scale centre current
Rcentre_deg vdd centre_deg {1340*rfactor}
Cw_centre_deg centre_deg vss {cwire}
Ncentre sum_n ibias centre_deg vdd pmos_slvt nfin=368 l=40n asej={fin_area(368)} adej={fin_area(368)} psej={fin_perimeter(368)} pdej={fin_perimeter(368)}

* resistor-tailed pair
* No current source sits under the inputs, so the pair keeps working down to vlo at ss and -40 C. Each side's
* gain gm/(1 + gm*Rtail) falls with its current toward vlo, where the ring is steepest.
* 32 fins and 8 kOhm: about 20 uA a side at vref, tt
Nin1 d1 vhold s1 vss nmos_slvt nfin=32 l=40n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Nin2 d2 vref s2 vss nmos_slvt nfin=32 l=40n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Rtail1 s1 tail1 {8000*rfactor}
Rtail2 s2 tail2 {8000*rfactor}
* tail switches stop the pair drawing current while the block is disabled
Ntail_en1 tail1 en vss vss nmos_slvt nfin=32 l=20n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Ntail_en2 tail2 en vss vss nmos_slvt nfin=32 l=20n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
* 80 nm loads at moderate inversion, for less noise through the trim legs
Nload1 d1 d1 vdd vdd pmos_slvt nfin=64 l=80n asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Nload2 d2 d2 vdd vdd pmos_slvt nfin=64 l=80n asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_tail1 tail1 vss {cwire}
Cw_tail2 tail2 vss {cwire}

* expansion
* Undegenerated rvt devices add a term that grows close to exponentially toward vhi, where the ring's
* frequency compresses with current. The 640 nm gate keeps them in weak inversion up to vhi. The term is
* zero at vhold = vref, so the trim scales it with the rest and the centre frequency stays independent of trim.
Nexp1 d1 vhold exp1 vss nmos_rvt nfin=32 l=640n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Nexp2 d2 vref exp2 vss nmos_rvt nfin=32 l=640n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
* the switches stop the devices drawing current from vhold while the block is disabled
Nexp_en1 exp1 en vss vss nmos_slvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nexp_en2 exp2 en vss vss nmos_slvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Cw_exp1 exp1 vss {cwire}
Cw_exp2 exp2 vss {cwire}

* trim legs on the vhold side
* 10 to 160 fins against the 64-fin load pass 10/64 of the drain current a code, 2.5 times it at trim 16.
* The step is 10 fins, not 8, so that calibration at ss with N = 17 lands near 25 instead of past 31.
Nplus0 plus0 d1 vdd vdd pmos_slvt nfin=10 l=80n asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Nplus1 plus1 d1 vdd vdd pmos_slvt nfin=20 l=80n asej={fin_area(20)} adej={fin_area(20)} psej={fin_perimeter(20)} pdej={fin_perimeter(20)}
Nplus2 plus2 d1 vdd vdd pmos_slvt nfin=40 l=80n asej={fin_area(40)} adej={fin_area(40)} psej={fin_perimeter(40)} pdej={fin_perimeter(40)}
Nplus3 plus3 d1 vdd vdd pmos_slvt nfin=80 l=80n asej={fin_area(80)} adej={fin_area(80)} psej={fin_perimeter(80)} pdej={fin_perimeter(80)}
Nplus4 plus4 d1 vdd vdd pmos_slvt nfin=160 l=80n asej={fin_area(160)} adej={fin_area(160)} psej={fin_perimeter(160)} pdej={fin_perimeter(160)}
Nswp0 sum_n trim0 plus0 vss nmos_slvt nfin=10 l=20n asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Nswp1 sum_n trim1 plus1 vss nmos_slvt nfin=20 l=20n asej={fin_area(20)} adej={fin_area(20)} psej={fin_perimeter(20)} pdej={fin_perimeter(20)}
Nswp2 sum_n trim2 plus2 vss nmos_slvt nfin=40 l=20n asej={fin_area(40)} adej={fin_area(40)} psej={fin_perimeter(40)} pdej={fin_perimeter(40)}
Nswp3 sum_n trim3 plus3 vss nmos_slvt nfin=80 l=20n asej={fin_area(80)} adej={fin_area(80)} psej={fin_perimeter(80)} pdej={fin_perimeter(80)}
Nswp4 sum_n trim4 plus4 vss nmos_slvt nfin=160 l=20n asej={fin_area(160)} adej={fin_area(160)} psej={fin_perimeter(160)} pdej={fin_perimeter(160)}
Cw_plus0 plus0 vss {cwire}
Cw_plus1 plus1 vss {cwire}
Cw_plus2 plus2 vss {cwire}
Cw_plus3 plus3 vss {cwire}
Cw_plus4 plus4 vss {cwire}

* trim legs on the vref side
Nminus0 minus0 d2 vdd vdd pmos_slvt nfin=10 l=80n asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Nminus1 minus1 d2 vdd vdd pmos_slvt nfin=20 l=80n asej={fin_area(20)} adej={fin_area(20)} psej={fin_perimeter(20)} pdej={fin_perimeter(20)}
Nminus2 minus2 d2 vdd vdd pmos_slvt nfin=40 l=80n asej={fin_area(40)} adej={fin_area(40)} psej={fin_perimeter(40)} pdej={fin_perimeter(40)}
Nminus3 minus3 d2 vdd vdd pmos_slvt nfin=80 l=80n asej={fin_area(80)} adej={fin_area(80)} psej={fin_perimeter(80)} pdej={fin_perimeter(80)}
Nminus4 minus4 d2 vdd vdd pmos_slvt nfin=160 l=80n asej={fin_area(160)} adej={fin_area(160)} psej={fin_perimeter(160)} pdej={fin_perimeter(160)}
Nswm0 fold trim0 minus0 vss nmos_slvt nfin=10 l=20n asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Nswm1 fold trim1 minus1 vss nmos_slvt nfin=20 l=20n asej={fin_area(20)} adej={fin_area(20)} psej={fin_perimeter(20)} pdej={fin_perimeter(20)}
Nswm2 fold trim2 minus2 vss nmos_slvt nfin=40 l=20n asej={fin_area(40)} adej={fin_area(40)} psej={fin_perimeter(40)} pdej={fin_perimeter(40)}
Nswm3 fold trim3 minus3 vss nmos_slvt nfin=80 l=20n asej={fin_area(80)} adej={fin_area(80)} psej={fin_perimeter(80)} pdej={fin_perimeter(80)}
Nswm4 fold trim4 minus4 vss nmos_slvt nfin=160 l=20n asej={fin_area(160)} adej={fin_area(160)} psej={fin_perimeter(160)} pdej={fin_perimeter(160)}
Nfold fold fold vss vss nmos_slvt nfin=256 l=40n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Nfold_copy sum_n fold vss vss nmos_slvt nfin=256 l=40n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Cw_minus0 minus0 vss {cwire}
Cw_minus1 minus1 vss {cwire}
Cw_minus2 minus2 vss {cwire}
Cw_minus3 minus3 vss {cwire}
Cw_minus4 minus4 vss {cwire}
Cw_fold fold vss {cwire}

* sum
* The slvt sum devices work in weak inversion, which keeps the knee of the vp sink low. 80 nm gates hold
* the copies' output conductance down without cascodes.
Nsum_n sum_n sum_n vss vss nmos_slvt nfin=256 l=80n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Cw_sum_n sum_n vss {cwire}
* The copy into sum_p runs at twice the sum, so its noise and that of sum_p reach vn at half the power.
Nsum_copy sum_x sum_n vss vss nmos_slvt nfin=512 l=80n asej={fin_area(512)} adej={fin_area(512)} psej={fin_perimeter(512)} pdej={fin_perimeter(512)}
* The cascode's gate sits on vref, which puts the copy's drain near the drain of Nsum_n with room for its
* vdsat at ss, and draws no current from the tap.
Nsum_cascode sum_p vref sum_x vss nmos_slvt nfin=256 l=40n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Nsum_p sum_p sum_p vdd vdd pmos_slvt nfin=512 l=80n asej={fin_area(512)} adej={fin_area(512)} psej={fin_perimeter(512)} pdej={fin_perimeter(512)}
Cw_sum_x sum_x vss {cwire}
Cw_sum_p sum_p vss {cwire}

* outputs
* 16-fin rvt diodes at 40 nm like the ring's starving devices, so vn and vp track them over corners; the
* 625-fin starving devices carry about 39 times the diode current.
Nsink_p vp sum_n vss vss nmos_slvt nfin=256 l=80n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Nout_p vp vp vdd vdd pmos_rvt nfin=16 l=40n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
* 1:2 copy of sum_p
Nsource_n vn sum_p vdd vdd pmos_slvt nfin=256 l=80n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Nout_n vn vn vss vss nmos_rvt nfin=16 l=40n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Cw_vp vp vss {cwire}
Cw_vn vn vss {cwire}

* enable
Nen_inv_p enb en vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nen_inv_n enb en vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Noff_bias ibias en vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Noff_p vp en vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Noff_n vn enb vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Noff_sum_n sum_n enb vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Noff_sum_p sum_p en vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Cw_enb enb vss {cwire}
.ends vtoi
