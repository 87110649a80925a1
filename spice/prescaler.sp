.subckt prescaler clk mc out vdd vss
* first flop, q1 <= not(q1 + q2 & mc)
Np1 a1t q2 vdd vdd pmos_rvt nfin=2 l=20n
Np2 a1t mc vdd vdd pmos_rvt nfin=2 l=20n
Np3 a1m q1 a1t vdd pmos_rvt nfin=2 l=20n
Np4 a1 clk a1m vdd pmos_rvt nfin=2 l=20n
Nn1 a1 q1 vss vss nmos_rvt nfin=2 l=20n
Nn2 a1 mc a1s vss nmos_rvt nfin=2 l=20n
Nn3 a1s q2 vss vss nmos_rvt nfin=2 l=20n
Np5 b1 clk vdd vdd pmos_rvt nfin=2 l=20n
Nn4 b1 a1 b1s vss nmos_rvt nfin=2 l=20n
Nn5 b1s clk vss vss nmos_rvt nfin=2 l=20n
Np6 q1 b1 vdd vdd pmos_rvt nfin=2 l=20n
Nn6 q1 clk q1s vss nmos_rvt nfin=2 l=20n
Nn7 q1s b1 vss vss nmos_rvt nfin=2 l=20n

* second flop, q2 <= q1
Np7 a2t q1b vdd vdd pmos_rvt nfin=2 l=20n
Np8 a2 clk a2t vdd pmos_rvt nfin=2 l=20n
Nn8 a2 q1b vss vss nmos_rvt nfin=2 l=20n
Np9 b2 clk vdd vdd pmos_rvt nfin=2 l=20n
Nn9 b2 a2 b2s vss nmos_rvt nfin=2 l=20n
Nn10 b2s clk vss vss nmos_rvt nfin=2 l=20n
Np10 q2 b2 vdd vdd pmos_rvt nfin=2 l=20n
Nn11 q2 clk q2s vss nmos_rvt nfin=2 l=20n
Nn12 q2s b2 vss vss nmos_rvt nfin=2 l=20n

* output buffer
Np11 q1b q1 vdd vdd pmos_rvt nfin=2 l=20n
Nn13 q1b q1 vss vss nmos_rvt nfin=2 l=20n
Np12 out q1b vdd vdd pmos_rvt nfin=4 l=20n
Nn14 out q1b vss vss nmos_rvt nfin=4 l=20n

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
