.subckt vtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias en vn vp vdd vss params: rdeg=13k
* bias
Nbias ibias ibias vdd vdd pmos_rvt nfin=4 l=40n $ 4 fins: takes the 20 uA bias current
Nbias_copy nbias ibias vdd vdd pmos_rvt nfin=4 l=40n $ 4 fins: 1:1 into the nmos bias
Nbias_n nbias nbias vss vss nmos_rvt nfin=64 l=40n $ 64 fins: deep weak inversion, so the tails saturate near 70 mV
Cw_nbias nbias vss {cwire}

* degenerated pair
Ntail1 s1 nbias vss vss nmos_rvt nfin=64 l=40n $ 64 fins: 20 uA, as the bias diode
Ntail2 s2 nbias vss vss nmos_rvt nfin=64 l=40n $ 64 fins: 20 uA, as the bias diode
Nin1 d1 vhold s1 vss nmos_slvt nfin=32 l=20n $ 32 fins slvt: low vgs keeps s1 clear of the tail at the bottom of the window
Nin2 d2 vref s2 vss nmos_slvt nfin=32 l=20n $ 32 fins slvt: matches nin1
Rdeg s1 s2 {rdeg*rfactor}
Nload1 d1 d1 vdd vdd pmos_slvt nfin=32 l=40n $ 32 fins slvt: low vsg keeps nin1 saturated at the top of the window
Nload2 d2 d2 vdd vdd pmos_slvt nfin=32 l=40n $ 32 fins slvt: matches nload1
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}

* trim legs on the vhold side
* Each leg is a 32nd of the load, so the bank passes trim/32 of the drain current.
Nplus0 plus0 d1 vdd vdd pmos_slvt nfin=1 l=40n $ 1 fin: weight 1/32
Nplus1 plus1 d1 vdd vdd pmos_slvt nfin=2 l=40n $ 2 fins: weight 2/32
Nplus2 plus2 d1 vdd vdd pmos_slvt nfin=4 l=40n $ 4 fins: weight 4/32
Nplus3 plus3 d1 vdd vdd pmos_slvt nfin=8 l=40n $ 8 fins: weight 8/32
Nplus4 plus4 d1 vdd vdd pmos_slvt nfin=16 l=40n $ 16 fins: weight 16/32
Nswp0 sum_n trim0 plus0 vss nmos_slvt nfin=1 l=20n $ 1 fin: scales with its leg
Nswp1 sum_n trim1 plus1 vss nmos_slvt nfin=2 l=20n $ 2 fins: scales with its leg
Nswp2 sum_n trim2 plus2 vss nmos_slvt nfin=4 l=20n $ 4 fins: scales with its leg
Nswp3 sum_n trim3 plus3 vss nmos_slvt nfin=8 l=20n $ 8 fins: scales with its leg
Nswp4 sum_n trim4 plus4 vss nmos_slvt nfin=16 l=20n $ 16 fins: scales with its leg
Cw_plus0 plus0 vss {cwire}
Cw_plus1 plus1 vss {cwire}
Cw_plus2 plus2 vss {cwire}
Cw_plus3 plus3 vss {cwire}
Cw_plus4 plus4 vss {cwire}

* trim legs on the vref side
Nminus0 minus0 d2 vdd vdd pmos_slvt nfin=1 l=40n $ 1 fin: weight 1/32
Nminus1 minus1 d2 vdd vdd pmos_slvt nfin=2 l=40n $ 2 fins: weight 2/32
Nminus2 minus2 d2 vdd vdd pmos_slvt nfin=4 l=40n $ 4 fins: weight 4/32
Nminus3 minus3 d2 vdd vdd pmos_slvt nfin=8 l=40n $ 8 fins: weight 8/32
Nminus4 minus4 d2 vdd vdd pmos_slvt nfin=16 l=40n $ 16 fins: weight 16/32
Nswm0 fold trim0 minus0 vss nmos_slvt nfin=1 l=20n $ 1 fin: scales with its leg
Nswm1 fold trim1 minus1 vss nmos_slvt nfin=2 l=20n $ 2 fins: scales with its leg
Nswm2 fold trim2 minus2 vss nmos_slvt nfin=4 l=20n $ 4 fins: scales with its leg
Nswm3 fold trim3 minus3 vss nmos_slvt nfin=8 l=20n $ 8 fins: scales with its leg
Nswm4 fold trim4 minus4 vss nmos_slvt nfin=16 l=20n $ 16 fins: scales with its leg
Nfold fold fold vss vss nmos_slvt nfin=64 l=40n $ 64 fins: input of the 1:1 fold
Nfold_copy sum_n fold vss vss nmos_slvt nfin=64 l=40n $ 64 fins: 1:1, subtracts the vref side
Cw_minus0 minus0 vss {cwire}
Cw_minus1 minus1 vss {cwire}
Cw_minus2 minus2 vss {cwire}
Cw_minus3 minus3 vss {cwire}
Cw_minus4 minus4 vss {cwire}
Cw_fold fold vss {cwire}

* half-scale sum
Ncentre sum_n ibias vdd vdd pmos_rvt nfin=5 l=40n $ 5 fins: 25 uA, half the centre current
Nsum_n sum_ref sum_n vss vss nmos_slvt nfin=64 l=40n $ 64 fins slvt: deep weak inversion keeps the knee of the vp copy low
Nsum_ref sum_n nbias sum_ref vss nmos_slvt nfin=32 l=40n $ 32 fins: as nsum_cascode, so nsum_n and nsum_copy share a vds
Nsum_copy sum_cascode sum_n vss vss nmos_slvt nfin=64 l=40n $ 64 fins: 1:1 into the pmos sum
Nsum_cascode sum_p nbias sum_cascode vss nmos_slvt nfin=32 l=40n $ 32 fins: holds the copy at the vds of nsum_n
Nsum_p sum_p sum_p vdd vdd pmos_slvt nfin=64 l=40n $ 64 fins slvt: vsg close to vdd-vn, so nsource_n sees about its own vsd
Cw_sum_n sum_n vss {cwire}
Cw_sum_ref sum_ref vss {cwire}
Cw_sum_cascode sum_cascode vss {cwire}
Cw_sum_p sum_p vss {cwire}

* outputs
Nsink_p vp sum_n vss vss nmos_slvt nfin=128 l=40n $ 128 fins: twice nsum_n, 50 uA at mid-scale
Nout_p vp vp vdd vdd pmos_rvt nfin=8 l=40n $ 8 fins: replica of the ring's pmos starving device
Nsource_n vn sum_p vdd vdd pmos_slvt nfin=128 l=40n $ 128 fins: twice nsum_p, 50 uA at mid-scale
Nout_n vn vn vss vss nmos_rvt nfin=8 l=40n $ 8 fins: replica of the ring's nmos starving device
Cw_vp vp vss {cwire}
Cw_vn vn vss {cwire}

* enable
Nen_inv_p enb en vdd vdd pmos_rvt nfin=1 l=20n $ minimum: static control
Nen_inv_n enb en vss vss nmos_rvt nfin=1 l=20n $ minimum: static control
Noff_bias ibias en vdd vdd pmos_rvt nfin=2 l=20n $ 2 fins: holds ibias at vdd against the 20 uA sink
Noff_p vp en vdd vdd pmos_rvt nfin=2 l=20n $ 2 fins: pulls vp to vdd once the currents stop
Noff_n vn enb vss vss nmos_rvt nfin=2 l=20n $ 2 fins: pulls vn to vss once the currents stop
Cw_enb enb vss {cwire}
.ends vtoi
