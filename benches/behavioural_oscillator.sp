.subckt oscillator vn vp rst fdiv phase0 phase1 phase2 phase3 phase4 clk_p clk_n vdd vss
+ params: ratio=16 vn_low=0.4 vn_high=0.5 vn_centre=0.45 c0=5 c1=0 c2=0 c3=0 slope_low=0 slope_high=0
+ track0=0.7 track1=-1 d1=0 departure_low=0 departure_high=0

* starving gates of the three stages
Nfoot1 foot vn vss vss nmos_rvt nfin=1250 l=40n asej={fin_area(1250)} adej={fin_area(1250)} psej={fin_perimeter(1250)} pdej={fin_perimeter(1250)}
Nfoot2 foot vn vss vss nmos_rvt nfin=1250 l=40n asej={fin_area(1250)} adej={fin_area(1250)} psej={fin_perimeter(1250)} pdej={fin_perimeter(1250)}
Nfoot3 foot vn vss vss nmos_rvt nfin=1250 l=40n asej={fin_area(1250)} adej={fin_area(1250)} psej={fin_perimeter(1250)} pdej={fin_perimeter(1250)}
Nhead1 head vp vdd vdd pmos_rvt nfin=1250 l=40n asej={fin_area(1250)} adej={fin_area(1250)} psej={fin_perimeter(1250)} pdej={fin_perimeter(1250)}
Nhead2 head vp vdd vdd pmos_rvt nfin=1250 l=40n asej={fin_area(1250)} adej={fin_area(1250)} psej={fin_perimeter(1250)} pdej={fin_perimeter(1250)}
Nhead3 head vp vdd vdd pmos_rvt nfin=1250 l=40n asej={fin_area(1250)} adej={fin_area(1250)} psej={fin_perimeter(1250)} pdej={fin_perimeter(1250)}
Bfoot foot vss V=v(vdd)/4
Bhead head vss V=3*v(vdd)/4

* frequency in GHz fitted to the tuning runs: a cubic in vn, straight beyond the fitted range, and a term
* in the departure of vp from its tracking of vn, held to the fitted range
Bclamped clamped vss V=min(max(v(vn),{vn_low}),{vn_high})-{vn_centre}
Bdeparture departure vss V=min(max(v(vp)-{track0}-{track1}*v(vn),{departure_low}),{departure_high})
Bfrequency frequency vss V={c0}+v(clamped)*({c1}+v(clamped)*({c2}+v(clamped)*{c3}))+{d1}*v(departure)
+ +{slope_low}*min(v(vn)-{vn_low},0)+{slope_high}*max(v(vn)-{vn_high},0)

* divided phase in cycles, held at zero through reset
Bphase vss phase I=1e9*v(frequency)/{ratio}*(v(rst)<v(vdd)/2)
Cphase phase vss 1
Rphase phase vss 1e15

* divided clock, rising once a divided cycle from the first one on
Bfdiv fdiv_source vss V=v(vdd)/2*(1+tanh(40*sin(6.283185307*v(phase))))*(v(phase)>0.75)
Rfdiv fdiv_source fdiv 300

* johnson code, one bit a divided edge
Bphase0 phase0_source vss V=v(vdd)/2*(1+tanh(200*sin(0.6283185307*(v(phase)-1))))
Bphase1 phase1_source vss V=v(vdd)/2*(1+tanh(200*sin(0.6283185307*(v(phase)-2))))
Bphase2 phase2_source vss V=v(vdd)/2*(1+tanh(200*sin(0.6283185307*(v(phase)-3))))
Bphase3 phase3_source vss V=v(vdd)/2*(1+tanh(200*sin(0.6283185307*(v(phase)-4))))
Bphase4 phase4_source vss V=v(vdd)/2*(1+tanh(200*sin(0.6283185307*(v(phase)-5))))
Rphase0 phase0_source phase0 300
Rphase1 phase1_source phase1 300
Rphase2 phase2_source phase2 300
Rphase3 phase3_source phase3 300
Rphase4 phase4_source phase4 300

* no output clock
Rclk_p clk_p vss 1k
Rclk_n clk_n vss 1k
.ends oscillator
