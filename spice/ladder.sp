.subckt ladder vmid vref vlo vhi vdd vss

* mid-rail tap for r2's return
* low impedance (2 kohm) because r2 returns up to 10 uA of dc here, and a stiff tap keeps alpha near 0.5
Rmid_top vdd vmid {4k*rfactor}
Rmid_bot vmid vss {4k*rfactor}
Cmid vmid vss {2p*cfactor}

* quiet reference for the v-to-i, on its own string so r2's ripple never reaches it
Rref_top vdd vref {20k*rfactor}
Rref_bot vref vss {20k*rfactor}
Cref vref vss {2p*cfactor}

* preset taps at vmid -/+ 0.175 vdd, the ends of the fine window
Rpre_top vdd vhi {13k*rfactor}
Rpre_mid vhi vlo {14k*rfactor}
Rpre_bot vlo vss {13k*rfactor}
Chi vhi vss {2p*cfactor}
Clo vlo vss {2p*cfactor}

Cw1 vmid vss {cwire}
Cw2 vref vss {cwire}
Cw3 vhi vss {cwire}
Cw4 vlo vss {cwire}
.ends ladder
