.subckt sigwren ref clk_p clk_n fdiv phase0 phase1 phase2 phase3 phase4
+ band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 ratio0 ratio1 cal rst
+ bias_en loop_en sel_lo sel_mid sel_hi early above below vdd vss

* detector
Xpfd ref fdiv up dn early vdd vss pfd
Xpwm up loop_en vpwm vdd vss pwm
Xfilter vpwm vmid vrc vdd vss filter
Xladder vmid vref vlo vhi vdd vss ladder
Xsampler ref vrc vhold vlo vref vhi sel_lo sel_mid sel_hi loop_en vdd vss sampler

* drift tracking
Xwindow ref vhold above below vdd vss window

* oscillator
Xbias bias_en ibias vdd vss bias
Xvtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias bias_en vn vp vdd vss vtoi
Xring vn vp band0 band1 band2 band3 band4 ring_out ring_tap vdd vss ring
Xbuffer ring_out clk_p clk_n vdd vss buffer

* divider
Xprescaler ring_tap mc prescaled vdd vss prescaler
Xswallow prescaled ratio0 ratio1 cal rst mc fdiv vdd vss swallow
Xjohnson fdiv phase0 phase1 phase2 phase3 phase4 vdd vss johnson
.ends sigwren
