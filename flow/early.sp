pfd early flop: delay from the reference edge to early, for the logic's input constraint

.param period=3.2n start=3.5n lead=1n high=0

Vblock vddblock 0 {vdd}
Vbench vddbench 0 {vdd}

* fb leads the reference by lead, or lags it when lead is negative
Vrefclock refclock 0 PULSE({vdd} 0 {start} 20p 20p {period/2-20p} {period})
Vfbclock fbclock 0 PULSE({vdd} 0 {start-lead} 20p 20p {period/2-20p} {period})
Nrefp ref refclock vddbench vddbench pmos_rvt nfin=1 l=20n
Nrefn ref refclock 0 0 nmos_rvt nfin=1 l=20n
Nfbp fb fbclock vddbench vddbench pmos_rvt nfin=1 l=20n
Nfbn fb fbclock 0 0 nmos_rvt nfin=1 l=20n
Cref ref 0 {1f*cfactor}
Cfb fb 0 {1f*cfactor}

Xdut ref fb up dn early vddblock 0 pfd

* loads, the logic pin as an INVx1 gate behind a short wire
Nupp upload up vddbench vddbench pmos_rvt nfin=4 l=20n
Nupn upload up 0 0 nmos_rvt nfin=4 l=20n
Ndnp dnload dn vddbench vddbench pmos_rvt nfin=2 l=20n
Ndnn dnload dn 0 0 nmos_rvt nfin=2 l=20n
Nearlyp earlyload early vddbench vddbench pmos_rvt nfin=3 l=20n
Nearlyn earlyload early 0 0 nmos_rvt nfin=3 l=20n
Cearly early 0 {1f*cfactor}
Cupload upload 0 {cwire}
Cdnload dnload 0 {cwire}
Cearlyload earlyload 0 {cwire}

* early starts opposite to what the first reference edge samples
.ic v(xdut.upbar)={vdd} v(xdut.dnbar)={vdd} v(early)={high*vdd} v(xdut.earlybar)={(1-high)*vdd}

.options method=trap
.save v(ref) v(early) v(vddblock)

.control
tran 0.5p 6n 0 0.5p
let half = v(vddblock)[0]/2
meas tran rise_s trig v(ref) val=$&half td=3n rise=1 targ v(early) val=$&half td=3n rise=1
alterparam lead=-1n
alterparam high=1
reset
tran 0.5p 6n 0 0.5p
let half = v(vddblock)[0]/2
meas tran fall_s trig v(ref) val=$&half td=3n rise=1 targ v(early) val=$&half td=3n fall=1
let early_rise_ps = 1e12*tran1.rise_s
let early_fall_ps = 1e12*tran2.fall_s
print early_rise_ps early_fall_ps
.endc
.end
