sampler testbench
* Every node gets a 10 GOhm shunt because the operating point does not converge at ff while vhold
* floats between off switches. It draws 35 pA at mid rail, under 2 uV of droop a cycle.
.options method=trap rshunt=1e10
.param tref=3.2n t0=0.2n tpwm=40p
.param half={vdd/2} span={0.175*vdd}

Vsupply vdd 0 {vdd}
Vground vss 0 0

* reference clock, one kit inverter per instance
Vclock clock 0 PULSE({vdd} 0 {t0} 20p 20p {tref/2-20p} {tref})
Xclock_a clock ref_a vdd vss bench_inverter
Xclock_b clock ref_b vdd vss bench_inverter
Xclock_c clock ref_c vdd vss bench_inverter

* filter at 50% duty
* The pwm rises 40 ps after the ref edge to stand in for the pfd and its driver.
Vpwm_a pwm_src_a 0 PULSE(0 {vdd} {t0+tpwm} 20p 20p {0.5*tref-20p} {tref})
Rpwm_a pwm_src_a pwm_a 300
Vmid_a mid_src_a 0 {half}
Rmid_a mid_src_a mid_a {3k*rfactor}
Cmid_a mid_a 0 {2p*cfactor}
Xfilter_a pwm_a mid_a vrc_a vdd vss filter
* ladder taps
Vlo_a lo_src_a 0 {half-span}
Rlo_a lo_src_a lo_a {3k*rfactor}
Clo_a lo_a 0 {2p*cfactor}
Vref_a tap_src_a 0 {half}
Rref_a tap_src_a tap_a {3k*rfactor}
Cref_a tap_a 0 {2p*cfactor}
Vhi_a hi_src_a 0 {half+span}
Rhi_a hi_src_a hi_a {3k*rfactor}
Chi_a hi_a 0 {2p*cfactor}
* controls idle
Rsel_lo_a sel_lo_a vss 300
Rsel_mid_a sel_mid_a vss 300
Rsel_hi_a sel_hi_a vss 300
Ren_a en_a vdd 300
Xsampler_a ref_a vrc_a vhold_a lo_a tap_a hi_a sel_lo_a sel_mid_a sel_hi_a en_a vdd vss sampler
* v-to-i input as load
Nload_a load_a vhold_a vss vss nmos_rvt nfin=4 l=40n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Rload_a vdd load_a 10k
Cload_a vhold_a vss 2f

* filter at 20% duty
Vpwm_b pwm_src_b 0 PULSE(0 {vdd} {t0+tpwm} 20p 20p {0.2*tref-20p} {tref})
Rpwm_b pwm_src_b pwm_b 300
Vmid_b mid_src_b 0 {half}
Rmid_b mid_src_b mid_b {3k*rfactor}
Cmid_b mid_b 0 {2p*cfactor}
Xfilter_b pwm_b mid_b vrc_b vdd vss filter
* ladder taps
Vlo_b lo_src_b 0 {half-span}
Rlo_b lo_src_b lo_b {3k*rfactor}
Clo_b lo_b 0 {2p*cfactor}
Vref_b tap_src_b 0 {half}
Rref_b tap_src_b tap_b {3k*rfactor}
Cref_b tap_b 0 {2p*cfactor}
Vhi_b hi_src_b 0 {half+span}
Rhi_b hi_src_b hi_b {3k*rfactor}
Chi_b hi_b 0 {2p*cfactor}
* controls idle
Rsel_lo_b sel_lo_b vss 300
Rsel_mid_b sel_mid_b vss 300
Rsel_hi_b sel_hi_b vss 300
Ren_b en_b vdd 300
Xsampler_b ref_b vrc_b vhold_b lo_b tap_b hi_b sel_lo_b sel_mid_b sel_hi_b en_b vdd vss sampler
* v-to-i input as load
Nload_b load_b vhold_b vss vss nmos_rvt nfin=4 l=40n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Rload_b vdd load_b 10k
Cload_b vhold_b vss 2f

* step, hold and presets
* vrc_c is an ideal source so that the step gives the switch's own time constant.
Vrc_c vrc_c 0 PWL(0 {half-60m} {t0+4*tref+1.6n} {half-60m} {t0+4*tref+1.62n} {half+60m}
+ {t0+8*tref+2n} {half+60m} {t0+8*tref+2.02n} {half-span})
* ladder taps
Vlo_c lo_src_c 0 {half-span}
Rlo_c lo_src_c lo_c {3k*rfactor}
Clo_c lo_c 0 {2p*cfactor}
Vref_c tap_src_c 0 {half}
Rref_c tap_src_c tap_c {3k*rfactor}
Cref_c tap_c 0 {2p*cfactor}
Vhi_c hi_src_c 0 {half+span}
Rhi_c hi_src_c hi_c {3k*rfactor}
Chi_c hi_c 0 {2p*cfactor}

* controls through kit inverters
Ven_c en_src_c 0 PWL(0 0 {t0+8*tref+1.6n} 0 {t0+8*tref+1.62n} {vdd})
Vsel_hi_c sel_hi_src_c 0 PWL(0 {vdd} 42.3n {vdd} 42.32n 0 50.3n 0 50.32n {vdd})
Vsel_lo_c sel_lo_src_c 0 PWL(0 {vdd} 50.5n {vdd} 50.52n 0 58.5n 0 58.52n {vdd})
Vsel_mid_c sel_mid_src_c 0 PWL(0 {vdd} 58.7n {vdd} 58.72n 0 66.7n 0 66.72n {vdd})
Xen_c en_src_c en_c vdd vss bench_inverter
Xsel_hi_c sel_hi_src_c sel_hi_c vdd vss bench_inverter
Xsel_lo_c sel_lo_src_c sel_lo_c vdd vss bench_inverter
Xsel_mid_c sel_mid_src_c sel_mid_c vdd vss bench_inverter
Xsampler_c ref_c vrc_c vhold_c lo_c tap_c hi_c sel_lo_c sel_mid_c sel_hi_c en_c vdd vss sampler
* v-to-i input as load
Nload_c load_c vhold_c vss vss nmos_rvt nfin=4 l=40n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Rload_c vdd load_c 10k
Cload_c vhold_c vss 2f

* settling error of each preset
Berror_hi error_hi 0 V=abs(v(vhold_c)-v(hi_c))
Berror_lo error_lo 0 V=abs(v(vhold_c)-v(lo_c))
Berror_mid error_mid 0 V=abs(v(vhold_c)-v(tap_c))

* start near the steady state
.ic v(vrc_a)={half} v(vhold_a)={half} v(vrc_b)={0.35*vdd} v(vhold_b)={0.35*vdd} v(vhold_c)={half-60m}

.control
tran 1p 72n 0 1p
let half = v(vdd)[0]/2

* window of instance a, cycle 20
meas tran ref_edge when v(ref_a)=$&half rise=1 td=64.1n
meas tran open when v(xsampler_a.sample)=$&half rise=1 td=64.1n
meas tran close when v(xsampler_a.sample)=$&half fall=1 td=64.1n
let pulse_ps = (close-open)*1e12
let delay_ps = ((open+close)/2-ref_edge)*1e12

* steady state, cycles 20 and 21
meas tran swing_50 pp v(vhold_a) from=64.1n to=70.5n
meas tran swing_20 pp v(vhold_b) from=64.1n to=70.5n
meas tran swing_tap pp v(tap_a) from=64.1n to=70.5n
meas tran hold_50 avg v(vhold_a) from=64.1n to=70.5n
meas tran input_50 avg v(vrc_a) from=64.1n to=70.5n
meas tran hold_20 avg v(vhold_b) from=64.1n to=70.5n
meas tran input_20 avg v(vrc_b) from=64.1n to=70.5n
let ripple_50_mv = swing_50*1e3
let ripple_20_mv = swing_20*1e3
let vref_ripple_mv = swing_tap*1e3
let offset_50_mv = (hold_50-input_50)*1e3
let offset_20_mv = (hold_20-input_20)*1e3

* pedestal at the closing edge
let settled = close+100p
meas tran held find v(vhold_a) at=$&settled
meas tran sampled find v(vrc_a) at=$&close
let pedestal_mv = (held-sampled)*1e3

* track time constant from the step, cycle 5 of instance c
meas tran start find v(vhold_c) at=16.1n
meas tran target find v(vrc_c) at=16.1n
let level_30 = start+0.3*(target-start)
let level_70 = start+0.7*(target-start)
meas tran t30 when v(vhold_c)=$&level_30 rise=1 td=16.1n
meas tran t70 when v(vhold_c)=$&level_70 rise=1 td=16.1n
meas tran final find v(vhold_c) at=17n
let tau_ps = (t70-t30)/ln(7/3)*1e12
let settle_frac = 1-exp(-pulse_ps/tau_ps)
let step_frac = (final-start)/(target-start)

* injection on a steady input, cycle 8
meas tran close_c when v(xsampler_c.sample)=$&half fall=1 td=25.7n
let settled_c = close_c+200p
meas tran held_c find v(vhold_c) at=$&settled_c
meas tran sampled_c find v(vrc_c) at=$&close_c
let inject_mv = (held_c-sampled_c)*1e3

* sample_en low while vrc_c moves to vlo
meas tran drift_start find v(vhold_c) at=28.5n
meas tran drift_end find v(vhold_c) at=41.8n
let hold_drift_mv = (drift_end-drift_start)*1e3

* presets, from the select edge to 1 mV from the tap
meas tran hi_on when v(sel_hi_c)=$&half rise=1 td=42n
meas tran hi_done when v(error_hi)=1m fall=last from=42.3n to=50.3n
meas tran lo_on when v(sel_lo_c)=$&half rise=1 td=50n
meas tran lo_done when v(error_lo)=1m fall=last from=50.5n to=58.5n
meas tran mid_on when v(sel_mid_c)=$&half rise=1 td=58n
meas tran mid_done when v(error_mid)=1m fall=last from=58.7n to=66.7n
let preset_hi_ns = (hi_done-hi_on)*1e9
let preset_lo_ns = (lo_done-lo_on)*1e9
let preset_mid_ns = (mid_done-mid_on)*1e9
let preset_ns = vecmax(preset_hi_ns)
if preset_lo_ns > preset_ns
  let preset_ns = preset_lo_ns
end
if preset_mid_ns > preset_ns
  let preset_ns = preset_mid_ns
end

print pulse_ps delay_ps tau_ps settle_frac step_frac
print ripple_50_mv ripple_20_mv offset_50_mv offset_20_mv pedestal_mv inject_mv vref_ripple_mv
print hold_drift_mv preset_hi_ns preset_lo_ns preset_mid_ns preset_ns
.endc
.end
