.subckt vtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias en vn vp vdd vss params: rdeg=4.8k

* bias
* The centre current sets every band of the ring, so its copies are 64 fins or more (about 3 mV one sigma)
* and each source carries 100 mV of degeneration. That cuts the current error of this mirror by about three
* against the bare weak-inversion mirror, whose gm/id is near 38/V at -40 C.
* 100 mV at 19.5 uA
Rbias_deg vdd bias_deg {5.1k*rfactor}
Cw_bias_deg bias_deg vss {cwire}
Nbias ibias ibias bias_deg vdd pmos_slvt nfin=64 l=40n asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Rbias_copy_deg vdd bias_copy_deg {1.28k*rfactor}
Cw_bias_copy_deg bias_copy_deg vss {cwire}
Nbias_copy nbias ibias bias_copy_deg vdd pmos_slvt nfin=256 l=40n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Nbias_n nbias nbias vss vss nmos_rvt nfin=256 l=40n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Cw_nbias nbias vss {cwire}

* degenerated pair
* The wide slvt inputs hold s1 up at vlo. At ss and -40 C s1 still falls to 48 mV there, and the tail
* current to 0.83 of its value at vref.
Ntail1 s1 nbias vss vss nmos_rvt nfin=256 l=40n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Ntail2 s2 nbias vss vss nmos_rvt nfin=256 l=40n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Nin1 d1 vhold s1 vss nmos_slvt nfin=256 l=20n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Nin2 d2 vref s2 vss nmos_slvt nfin=256 l=20n asej={fin_area(256)} adej={fin_area(256)} psej={fin_perimeter(256)} pdej={fin_perimeter(256)}
Rdeg s1 s2 {rdeg*rfactor}
Nload1 d1 d1 vdd vdd pmos_slvt nfin=128 l=40n asej={fin_area(128)} adej={fin_area(128)} psej={fin_perimeter(128)} pdej={fin_perimeter(128)}
Nload2 d2 d2 vdd vdd pmos_slvt nfin=128 l=40n asej={fin_area(128)} adej={fin_area(128)} psej={fin_perimeter(128)} pdej={fin_perimeter(128)}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}

* expansion
* Undegenerated rvt devices add a convex term to each side, which steepens the transfer toward vhi,
* where the ring's frequency compresses with current. The term is zero at vhold = vref, so the trim
* scales it with the rest and the centre frequency stays independent of trim.
* The switches stop the devices drawing current from vhold while the block is disabled.
Nexp1 d1 vhold exp1 vss nmos_rvt nfin=11 l=40n asej={fin_area(11)} adej={fin_area(11)} psej={fin_perimeter(11)} pdej={fin_perimeter(11)}
Nexp2 d2 vref exp2 vss nmos_rvt nfin=11 l=40n asej={fin_area(11)} adej={fin_area(11)} psej={fin_perimeter(11)} pdej={fin_perimeter(11)}
Nexp_en1 exp1 en vss vss nmos_slvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nexp_en2 exp2 en vss vss nmos_slvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Cw_exp1 exp1 vss {cwire}
Cw_exp2 exp2 vss {cwire}

* trim legs on the vhold side
* The bank passes trim/16 of the drain current, so the sum runs at full scale.
Nplus0 plus0 d1 vdd vdd pmos_slvt nfin=8 l=40n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Nplus1 plus1 d1 vdd vdd pmos_slvt nfin=16 l=40n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nplus2 plus2 d1 vdd vdd pmos_slvt nfin=32 l=40n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Nplus3 plus3 d1 vdd vdd pmos_slvt nfin=64 l=40n asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Nplus4 plus4 d1 vdd vdd pmos_slvt nfin=128 l=40n asej={fin_area(128)} adej={fin_area(128)} psej={fin_perimeter(128)} pdej={fin_perimeter(128)}
Nswp0 sum_n trim0 plus0 vss nmos_slvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Nswp1 sum_n trim1 plus1 vss nmos_slvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nswp2 sum_n trim2 plus2 vss nmos_slvt nfin=32 l=20n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Nswp3 sum_n trim3 plus3 vss nmos_slvt nfin=64 l=20n asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Nswp4 sum_n trim4 plus4 vss nmos_slvt nfin=128 l=20n asej={fin_area(128)} adej={fin_area(128)} psej={fin_perimeter(128)} pdej={fin_perimeter(128)}
Cw_plus0 plus0 vss {cwire}
Cw_plus1 plus1 vss {cwire}
Cw_plus2 plus2 vss {cwire}
Cw_plus3 plus3 vss {cwire}
Cw_plus4 plus4 vss {cwire}

* trim legs on the vref side
Nminus0 minus0 d2 vdd vdd pmos_slvt nfin=8 l=40n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Nminus1 minus1 d2 vdd vdd pmos_slvt nfin=16 l=40n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nminus2 minus2 d2 vdd vdd pmos_slvt nfin=32 l=40n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Nminus3 minus3 d2 vdd vdd pmos_slvt nfin=64 l=40n asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Nminus4 minus4 d2 vdd vdd pmos_slvt nfin=128 l=40n asej={fin_area(128)} adej={fin_area(128)} psej={fin_perimeter(128)} pdej={fin_perimeter(128)}
Nswm0 fold trim0 minus0 vss nmos_slvt nfin=8 l=20n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Nswm1 fold trim1 minus1 vss nmos_slvt nfin=16 l=20n asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nswm2 fold trim2 minus2 vss nmos_slvt nfin=32 l=20n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Nswm3 fold trim3 minus3 vss nmos_slvt nfin=64 l=20n asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Nswm4 fold trim4 minus4 vss nmos_slvt nfin=128 l=20n asej={fin_area(128)} adej={fin_area(128)} psej={fin_perimeter(128)} pdej={fin_perimeter(128)}
* the fold is rvt like sum_n, so its diode and its copy work at about the same drain voltage
Nfold fold fold vss vss nmos_rvt nfin=512 l=40n asej={fin_area(512)} adej={fin_area(512)} psej={fin_perimeter(512)} pdej={fin_perimeter(512)}
Nfold_copy sum_n fold vss vss nmos_rvt nfin=512 l=40n asej={fin_area(512)} adej={fin_area(512)} psej={fin_perimeter(512)} pdej={fin_perimeter(512)}
Cw_minus0 minus0 vss {cwire}
Cw_minus1 minus1 vss {cwire}
Cw_minus2 minus2 vss {cwire}
Cw_minus3 minus3 vss {cwire}
Cw_minus4 minus4 vss {cwire}
Cw_fold fold vss {cwire}

* sum
* The references are rvt under slvt cascodes whose gates are on sum_n, so each reference's drain sits at
* the threshold difference of the two flavours, about 0.13 V, at every current. A cascode on a fixed gate
* such as nbias lets that drain fall with the current, and at ss it leaves no room for both devices.
* 715 fins and 505 ohm: eleven times the input diode, for 50 uA in the bench's ring replica at tt
Rcentre_deg vdd centre_deg {505*rfactor}
Cw_centre_deg centre_deg vss {cwire}
Ncentre sum_n ibias centre_deg vdd pmos_slvt nfin=715 l=40n asej={fin_area(715)} adej={fin_area(715)} psej={fin_perimeter(715)} pdej={fin_perimeter(715)}
Nsum_n sum_ref sum_n vss vss nmos_rvt nfin=512 l=40n asej={fin_area(512)} adej={fin_area(512)} psej={fin_perimeter(512)} pdej={fin_perimeter(512)}
Nsum_ref sum_n sum_n sum_ref vss nmos_slvt nfin=512 l=40n asej={fin_area(512)} adej={fin_area(512)} psej={fin_perimeter(512)} pdej={fin_perimeter(512)}
Nsum_copy sum_cascode sum_n vss vss nmos_rvt nfin=512 l=40n asej={fin_area(512)} adej={fin_area(512)} psej={fin_perimeter(512)} pdej={fin_perimeter(512)}
Nsum_cascode sum_p sum_n sum_cascode vss nmos_slvt nfin=512 l=40n asej={fin_area(512)} adej={fin_area(512)} psej={fin_perimeter(512)} pdej={fin_perimeter(512)}
* rvt, so the diode stays above its knee in weak inversion at 125 C, and 1536 fins to lower Nsource_n's knee
Nsum_p sum_p sum_p vdd vdd pmos_rvt nfin=1536 l=40n asej={fin_area(1536)} adej={fin_area(1536)} psej={fin_perimeter(1536)} pdej={fin_perimeter(1536)}
Cw_sum_n sum_n vss {cwire}
Cw_sum_ref sum_ref vss {cwire}
Cw_sum_cascode sum_cascode vss {cwire}
Cw_sum_p sum_p vss {cwire}

* outputs
* The diodes are rvt at 40 nm like the ring's starving devices, so vn and vp track them over corners.
* The copies are 10% wider than their references, which holds the outputs at ss at the current that the
* ring's bands are set for (183 uA on vp and 177 uA on vn at vref and trim 16).
Nsink_p vp sum_n vss vss nmos_rvt nfin=565 l=40n asej={fin_area(565)} adej={fin_area(565)} psej={fin_perimeter(565)} pdej={fin_perimeter(565)}
Nout_p vp vp vdd vdd pmos_rvt nfin=32 l=40n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Nsource_n vn sum_p vdd vdd pmos_rvt nfin=1677 l=40n asej={fin_area(1677)} adej={fin_area(1677)} psej={fin_perimeter(1677)} pdej={fin_perimeter(1677)}
Nout_n vn vn vss vss nmos_rvt nfin=32 l=40n asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Cw_vp vp vss {cwire}
Cw_vn vn vss {cwire}

* enable
Nen_inv_p enb en vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nen_inv_n enb en vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Noff_bias ibias en vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Noff_p vp en vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Noff_n vn enb vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Noff_nbias nbias enb vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Noff_sum_n sum_n enb vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Noff_sum_p sum_p en vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Cw_enb enb vss {cwire}
.ends vtoi
