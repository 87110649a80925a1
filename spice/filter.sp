.subckt filter vpwm vmid vrc vdd vss
* alpha = r2/(r1+r2) = 0.5 sets kd = 0.056 V/rad; pole at 1.6e8 rad/s
R1 vpwm vrc {12k*rfactor}
R2 vrc vmid {12k*rfactor}
C1 vrc vss {1p*cfactor}
Cw vrc vss {cwire}
.ends filter
