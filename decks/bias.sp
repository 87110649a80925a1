bias mirror: start-up, settled current and output noise

* Sparse 1.3 rather than KLU, because KLU breaks .noise.
.options method=trap sparse

* supplies
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* enable through a kit inverter, rising at 2 ns
.param enable_start={vdd}
Vnen nen 0 PULSE({enable_start} 0 2n 20p 20p 1 2) AC 1
Xen nen en vlogic 0 bench_inverter

Xbias en ibias vdd 0 bias

* load: the v-to-i itself at mid trim with vhold on vref, its current read through a 0 V source
Vvtoi vddvtoi 0 {vdd}
Xladder vmid vref vlo vhi vddvtoi 0 ladder
Vtrim_low trim_low_in 0 {vdd}
Xtrim_low trim_low_in trim_low vlogic 0 bench_inverter
Vtrim_high trim_high_in 0 0
Xtrim_high trim_high_in trim_high vlogic 0 bench_inverter
Vsense ibias_load ibias 0
Xvtoi vref vref trim_low trim_low trim_low trim_low trim_high ibias_load en vn vp vddvtoi 0 vtoi
Cw_load ibias_load 0 {cwire}
Hnoise noise 0 Vsense 1

.control
set noaskquit
set numdgt = 6
save i(vsense) i(vdd) v(xbias.gate) v(xbias.rtop)
tran 1p 40n 0 1p
let current = i(vsense)
meas tran final avg current from=30n to=40n
let reference = -i(vdd)
meas tran branch avg reference from=30n to=40n
let gate = v(xbias.gate)
meas tran vgs avg gate from=30n to=40n
let drop = v(xbias.rtop) - v(xbias.gate)
meas tran resistor_drop avg drop from=30n to=40n
let branch_ua = branch*1e6
let vgs_mv = vgs*1e3
let resistor_mv = resistor_drop*1e3
echo "reference_ua = $&branch_ua"
echo "diode_vgs_mv = $&vgs_mv"
echo "resistor_drop_mv = $&resistor_mv"
let error = abs(current/final - 1)
meas tran settle_time when error=0.01 fall=last
let final_ua = final*1e6
let settle_ns = (settle_time - 2n)*1e9
echo "ibias_ua = $&final_ua"
echo "settle_1pct_ns = $&settle_ns"
destroy all

* output noise current at the load, enable held high
alterparam enable_start = 0
reset
noise v(noise) vnen dec 10 1k 100meg
setplot noise1
* points fall on 10 kHz, 1 MHz and 10 MHz exactly at ten a decade from 1 kHz
let density = onoise_spectrum
let noise_10khz = density[10]*1e12
let noise_1mhz = density[30]*1e12
let noise_10mhz = density[40]*1e12
let frequency_10mhz = frequency[40]
echo "noise_point_10mhz_hz = $&frequency_10mhz"
echo "noise_10khz_pa = $&noise_10khz"
echo "noise_1mhz_pa = $&noise_1mhz"
echo "noise_10mhz_pa = $&noise_10mhz"
.endc
