.subckt ring vn vp band0 band1 band2 band3 band4 out div vdd vss
+ params: fslow=2.9e9 ffast=7.8e9 sens=0.5 icenter=50e-6

* stand-in for the transistor ring: frequency from the band code and the starving current
* current through a replica of the ring's starving device
Nsense sense vn vss vss nmos_rvt nfin=8 l=40n
Vsense half sense 0
Bhalf half vss V=v(vdd)/2

Bcode code vss V=(v(band0)>v(vdd)/2)+2*(v(band1)>v(vdd)/2)+4*(v(band2)>v(vdd)/2)+8*(v(band3)>v(vdd)/2)+16*(v(band4)>v(vdd)/2)
Bfrequency frequency vss V=ffast/(1+(31-v(code))*(ffast/fslow-1)/31)*pow(max(i(Vsense),1e-7)/icenter,sens)

* phase in cycles, frozen during the operating point
Bphase vss phase I=v(frequency)*(time>0)
Cphase phase vss 1
Rphase phase vss 1e15

Bout outsrc vss V=v(vdd)/2*(1-tanh(8*sin(6.283185307*v(phase))))
Rout outsrc out 300
Cout out vss 2f
Bdiv divsrc vss V=v(vdd)/2*(1+tanh(8*sin(6.283185307*v(phase)+2.094)))
Rdiv divsrc div 300
Cdiv div vss 2f
.ends ring
