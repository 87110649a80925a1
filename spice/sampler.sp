.subckt sampler ref vrc vhold vlo vref vhi sel_lo sel_mid sel_hi sample_en vdd vss

* window delay line
* The window opens on the ref edge with no added delay. vrc turns from falling to rising where the
* pwm rises, which follows ref at every duty, while its peak moves with duty and both ramps slew at
* about 30 mV/ns (sampler bench, tt, schematic). The trough is therefore where vrc moves least.
* The held level sits 11 to 28 mV below the mean of vrc at 50% duty (sampler bench, ss to ff, schematic).
Nd1n refd1 ref vss vss nmos_slvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ slvt: tracks the switch over corners
Nd1p refd1 ref vdd vdd pmos_slvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: weakest stage
Cd1 refd1 vss {7.5f*cfactor} $ three stages give a 299 ps window (sampler deck, tt, schematic)
Nd2n refd2 refd1 vss vss nmos_slvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ slvt: tracks the switch over corners
Nd2p refd2 refd1 vdd vdd pmos_slvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: weakest stage
Cd2 refd2 vss {7.5f*cfactor} $ sets the window with cd1 and cd3
Nd3n refdb refd2 vss vss nmos_slvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ slvt: tracks the switch over corners
Nd3p refdb refd2 vdd vdd pmos_slvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ 1 fin: weakest stage
Cd3 refdb vss {7.5f*cfactor} $ sets the window with cd1 and cd2

* window gate
Ng1n sample_b ref gate1 vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: three-high stack still falls fast
Ng2n gate1 refdb gate2 vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: three-high stack
Ng3n gate2 sample_en vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: three-high stack
Ng1p sample_b ref vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum pull-up
Ng2p sample_b refdb vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ closes the window, 1 fin is enough for 4 fins of switch
Ng3p sample_b sample_en vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum pull-up
Nsn sample sample_b vss vss nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives the 4-fin switch gate
Nsp sample sample_b vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)} $ 2 fins: drives the 4-fin switch gate

* track switch
Nsw1 vrc sample vhold vss nmos_slvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ 4 fins: tau 238 ps, 84% settled at ss (sampler bench, schematic)
Nsw2 vrc sample_b vhold vdd pmos_slvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ equal to the nmos so that their channel charges cancel
C2 vhold vss {100f*cfactor} $ smallest hold capacitor allowed

* presets
Npl vhold sel_lo vlo vss nmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ 4 fins: 3 ns from vhi at ss (sampler bench, schematic)
Npm vhold sel_mid vref vss nmos_slvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ slvt: only half of vdd as gate drive at mid rail
Nhn sel_hi_b sel_hi vss vss nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter
Nhp sel_hi_b sel_hi vdd vdd pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)} $ minimum inverter
Nph vhold sel_hi_b vhi vdd pmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ pmos because vhi leaves an nmos little gate drive

* wire loads
Cw1 refd1 vss {cwire}
Cw2 refd2 vss {cwire}
Cw3 refdb vss {cwire}
Cw4 gate1 vss {cwire}
Cw5 gate2 vss {cwire}
Cw6 sample_b vss {cwire}
Cw7 sample vss {cwire}
Cw8 vhold vss {cwire}
Cw9 sel_hi_b vss {cwire}
.ends sampler
