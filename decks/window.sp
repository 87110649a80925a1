window testbench: trip points, decision delay, kickback on vhold and supply current
* Each comparator sees vhold swept up and down across its tap through the real filter and sampler, and
* each sweep has a twin without the window block, so the difference of the two held nodes is the kickback.
* The V-to-I converter is left off vhold. Its input capacitance would share the kick, so the figures
* here bound the kick in the top level.
* Every node gets a 10 GOhm shunt because the operating point does not converge at ff while vhold
* floats between off switches, as in the sampler bench.
.options method=trap rshunt=1e10
.param tref=3.2n t0=1n cycles=33 span=25m
.param tstart={t0+4*tref} tturn={tstart+cycles*tref}
.param upper={0.59*vdd} lower={0.41*vdd}

Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vwindow_a vdd_window_a 0 {vdd}
Vwindow_b vdd_window_b 0 {vdd}

* reference clock
Vref_source ref_source 0 PULSE(0 {vdd} {t0-30p} 20p 20p {tref/2-20p} {tref})
Rref_source ref_source ref_pad 200
Cref_pad ref_pad 0 2f
Xref_rx1 ref_pad ref_rx vbench 0 bench_inverter fins=2
Xref_rx2 ref_rx ref vbench 0 bench_inverter fins=2

* sweeps
* R2 returns to the ladder's 2 kohm mid tap, so vrc moves 14/13 as far as (vpwm + vdd/2)/2 does, and
* vpwm moves by 26/14 of the wanted move of vhold. The 300 ohm stands for the pwm driver's output.
.param gain={26/14}
Vramp_a ramp_a 0 PWL(0 {vdd/2+gain*(upper-span-vdd/2)} {tstart} {vdd/2+gain*(upper-span-vdd/2)}
+ {tturn} {vdd/2+gain*(upper+span-vdd/2)} {tturn+cycles*tref} {vdd/2+gain*(upper-span-vdd/2)})
Vramp_b ramp_b 0 PWL(0 {vdd/2+gain*(lower+span-vdd/2)} {tstart} {vdd/2+gain*(lower+span-vdd/2)}
+ {tturn} {vdd/2+gain*(lower-span-vdd/2)} {tturn+cycles*tref} {vdd/2+gain*(lower+span-vdd/2)})

* controls idle: sampler on, presets off
Rloop_en loop_en vbench 300
Rsel_lo sel_lo 0 300
Rsel_mid sel_mid 0 300
Rsel_hi sel_hi 0 300

* upper comparator's sweep, with the window
Rpwm_a ramp_a vpwm_a 300
Xladder_a vmid_a vref_a vlo_a vhi_a vdd 0 ladder
Xfilter_a vpwm_a vmid_a vrc_a vdd 0 filter
Xsampler_a ref vrc_a vhold_a vlo_a vref_a vhi_a sel_lo sel_mid sel_hi loop_en vdd 0 sampler
Xwindow_a ref vhold_a above_a below_a vdd_window_a 0 window
Cabove_a above_a 0 1f
Cbelow_a below_a 0 1f

* its twin without the window
Rpwm_c ramp_a vpwm_c 300
Xladder_c vmid_c vref_c vlo_c vhi_c vdd 0 ladder
Xfilter_c vpwm_c vmid_c vrc_c vdd 0 filter
Xsampler_c ref vrc_c vhold_c vlo_c vref_c vhi_c sel_lo sel_mid sel_hi loop_en vdd 0 sampler

* lower comparator's sweep, with the window
Rpwm_b ramp_b vpwm_b 300
Xladder_b vmid_b vref_b vlo_b vhi_b vdd 0 ladder
Xfilter_b vpwm_b vmid_b vrc_b vdd 0 filter
Xsampler_b ref vrc_b vhold_b vlo_b vref_b vhi_b sel_lo sel_mid sel_hi loop_en vdd 0 sampler
Xwindow_b ref vhold_b above_b below_b vdd_window_b 0 window
Cabove_b above_b 0 1f
Cbelow_b below_b 0 1f

* its twin without the window
Rpwm_d ramp_b vpwm_d 300
Xladder_d vmid_d vref_d vlo_d vhi_d vdd 0 ladder
Xfilter_d vpwm_d vmid_d vrc_d vdd 0 filter
Xsampler_d ref vrc_d vhold_d vlo_d vref_d vhi_d sel_lo sel_mid sel_hi loop_en vdd 0 sampler

* kickback, with-window minus without
Bkick_a kick_a 0 V=v(vhold_a)-v(vhold_c)
Bkick_b kick_b 0 V=v(vhold_b)-v(vhold_d)

* start at the low end of each sweep with the decoupled taps at their dc values
.ic v(vhold_a)={upper-span} v(vrc_a)={upper-span} v(vhold_c)={upper-span} v(vrc_c)={upper-span}
.ic v(vhold_b)={lower+span} v(vrc_b)={lower+span} v(vhold_d)={lower+span} v(vrc_d)={lower+span}
.ic v(xwindow_a.upper_tap)={upper} v(xwindow_a.lower_tap)={lower}
.ic v(xwindow_b.upper_tap)={upper} v(xwindow_b.lower_tap)={lower}

.control
save v(vdd) v(ref) v(vhold_a) v(vhold_b) v(above_a) v(below_a) v(above_b) v(below_b) v(kick_a) v(kick_b)
+ v(xwindow_a.upper_tap) v(xwindow_b.lower_tap) vwindow_a#branch
tran 0.993p 226.6n 0 0.993p
let half = v(vdd)[0]/2
let period = 3.2e-9
let start = 13.8e-9
let stop = 226.6e-9
meas tran ref1 when v(ref)=half rise=1

* upper trip, rising and falling
meas tran upper_rise when v(above_a)=half rise=1 td=start
meas tran upper_fall when v(above_a)=half fall=1 td=upper_rise
let edge = ref1+period*floor((upper_rise-ref1)/period)
meas tran upper_at find v(vhold_a) at=edge
let before = edge-period
meas tran upper_before find v(vhold_a) at=before
let upper_rise_v = (upper_at+upper_before)/2
let upper_rise_delay = upper_rise-edge
let edge = ref1+period*floor((upper_fall-ref1)/period)
meas tran upper_at find v(vhold_a) at=edge
let before = edge-period
meas tran upper_before find v(vhold_a) at=before
let upper_fall_v = (upper_at+upper_before)/2
let upper_fall_delay = upper_fall-edge
meas tran upper_tap avg v(xwindow_a.upper_tap) from=start to=stop

* lower trip, falling and rising
meas tran lower_rise when v(below_b)=half rise=1 td=start
meas tran lower_fall when v(below_b)=half fall=1 td=lower_rise
let edge = ref1+period*floor((lower_rise-ref1)/period)
meas tran lower_at find v(vhold_b) at=edge
let before = edge-period
meas tran lower_before find v(vhold_b) at=before
let lower_rise_v = (lower_at+lower_before)/2
let lower_rise_delay = lower_rise-edge
let edge = ref1+period*floor((lower_fall-ref1)/period)
meas tran lower_at find v(vhold_b) at=edge
let before = edge-period
meas tran lower_before find v(vhold_b) at=before
let lower_fall_v = (lower_at+lower_before)/2
let lower_fall_delay = lower_fall-edge
meas tran lower_tap avg v(xwindow_b.lower_tap) from=start to=stop

* idle outputs must stay low through the other comparator's sweep
meas tran below_a_max max v(below_a) from=start to=stop
meas tran above_b_max max v(above_b) from=start to=stop

* kickback over the sweep, and in the hold phase alone
let phase = time-ref1-period*floor((time-ref1)/period)
let held_phase = (phase gt 1e-9)*(phase lt period-30e-12)*(time gt start)
let active = time gt start
let kick_upper_peak_mv = 1e3*vecmax(abs(v(kick_a))*active)
let kick_lower_peak_mv = 1e3*vecmax(abs(v(kick_b))*active)
let kick_upper_held_mv = 1e3*vecmax(abs(v(kick_a))*held_phase)
let kick_lower_held_mv = 1e3*vecmax(abs(v(kick_b))*held_phase)

* supply of one block
meas tran supply avg i(vwindow_a) from=start to=stop

let upper_trip_v = (upper_rise_v+upper_fall_v)/2
let upper_offset_mv = 1e3*(upper_trip_v-upper_tap)
let upper_hysteresis_mv = 1e3*(upper_rise_v-upper_fall_v)
let upper_tap_fraction = upper_tap/v(vdd)[0]
let upper_delay_rise_ps = 1e12*upper_rise_delay
let upper_delay_fall_ps = 1e12*upper_fall_delay
let lower_trip_v = (lower_rise_v+lower_fall_v)/2
let lower_offset_mv = 1e3*(lower_trip_v-lower_tap)
let lower_hysteresis_mv = 1e3*(lower_fall_v-lower_rise_v)
let lower_tap_fraction = lower_tap/v(vdd)[0]
let lower_delay_rise_ps = 1e12*lower_rise_delay
let lower_delay_fall_ps = 1e12*lower_fall_delay
let supply_ua = -1e6*supply

print upper_trip_v upper_tap_fraction upper_offset_mv upper_hysteresis_mv upper_delay_rise_ps upper_delay_fall_ps
print lower_trip_v lower_tap_fraction lower_offset_mv lower_hysteresis_mv lower_delay_rise_ps lower_delay_fall_ps
print kick_upper_peak_mv kick_upper_held_mv kick_lower_peak_mv kick_lower_held_mv supply_ua
.endc
.end
