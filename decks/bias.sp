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

* load: the v-to-i's input diode, current read through a 0 V source
Vsense vdd sense 0
Nload ibias ibias sense sense pmos_slvt nfin=64 l=160n asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Hnoise noise 0 Vsense 1

.control
set noaskquit
set numdgt = 6
save i(vsense) v(vdd)
tran 1p 40n 0 1p
let current = i(vsense)
meas tran final avg current from=30n to=40n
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
