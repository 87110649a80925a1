vtoi testbench: transfer, trim, mismatch, power and output noise, biased from the bias block

* Sparse 1.3 rather than KLU, because KLU breaks .noise.
.options method=trap sparse

* supplies
* The block and the bias mirror have supplies of their own, so that power_mw counts only the block.
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vlogic vlogic 0 {vdd}
Vring vring 0 {vdd}
Vmid mid 0 {vdd/2}

* inputs
* vhold sits x*vdd away from vref, so the window follows the supply.
Vref vref 0 {vdd/2}
Vx x 0 0
Bhold vhold 0 V={vdd}*(0.5+v(x))

* trim and enable levels, each inverted by a kit inverter
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 1
Vcen cen 0 1
Bl0 l0 0 V={vdd}*(1-v(c0))
Bl1 l1 0 V={vdd}*(1-v(c1))
Bl2 l2 0 V={vdd}*(1-v(c2))
Bl3 l3 0 V={vdd}*(1-v(c3))
Bl4 l4 0 V={vdd}*(1-v(c4))
Blen len 0 V={vdd}*(1-v(cen))
Xinv0 l0 trim0 vlogic 0 bench_inverter
Xinv1 l1 trim1 vlogic 0 bench_inverter
Xinv2 l2 trim2 vlogic 0 bench_inverter
Xinv3 l3 trim3 vlogic 0 bench_inverter
Xinv4 l4 trim4 vlogic 0 bench_inverter
Xinven len en vlogic 0 bench_inverter

Xbias en ibias vbias 0 bias
Xvtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias en vn vp vdd 0 vtoi

* ring load replicas, drains held at vdd/2
Vsense_n mid drain_n 0
Nring_n drain_n vn 0 0 nmos_rvt nfin=8 l=40n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Vsense_p drain_p mid 0
Nring_p drain_p vp vring vring pmos_rvt nfin=8 l=40n asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}

* noiseless transimpedance of 1 V/A, so .noise can read the replica currents
Hnoise_n noise_n 0 Vsense_n 1
Hnoise_p noise_p 0 Vsense_p 1

.control
set noaskquit
set passed = 0

* transfer at three trim codes
foreach trim 0 16 31
  let code = $trim
  alter vc0 dc = code % 2
  alter vc1 dc = floor(code / 2) % 2
  alter vc2 dc = floor(code / 4) % 2
  alter vc3 dc = floor(code / 8) % 2
  alter vc4 dc = floor(code / 16) % 2
  destroy all
  dc vx -0.175 0.175 0.005
  let in = i(vsense_n)
  let ip = i(vsense_p)
  if length(in) = 71
    let low = in[0]
    let high = in[70]
    * departure from the chord, which the expansion devices make about 15% at trim 16 on purpose
    let linearity = 0
    if $trim > 0
      let line = low + (high - low) * (v(x) + 0.175) / 0.35
      let linearity = 100 * vecmax(abs(in - line)) / abs(high - low)
    end
    let mismatch = 100 * vecmax(abs(ip - in) / in)
    let slope = 1e6 * (in[36] - in[34]) / (v(vhold)[36] - v(vhold)[34])
    let power = -1e3 * i(vdd)[35] * v(vdd)[35]
    let power_bias = -1e3 * i(vbias)[35] * v(vbias)[35]
    let low = 1e6 * low
    let high = 1e6 * high
    let centre = 1e6 * in[35]
    set low_$trim = $&low
    set high_$trim = $&high
    set centre_$trim = $&centre
    set linearity_$trim = $&linearity
    set mismatch_$trim = $&mismatch
    set slope_$trim = $&slope
    set power_$trim = $&power
    set power_bias_$trim = $&power_bias
    let passed = $passed + 1
    set passed = $&passed
  end
end

* small-signal bandwidth at mid-scale, vhold = vref
alter vc4 dc = 1
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vx dc = 0
alter vx ac = 1
destroy all
ac dec 20 1meg 100g
let gain = abs(i(vsense_n))
let threshold = 0.7071 * gain[0]
meas ac bandwidth_hz when gain=$&threshold fall=1
if bandwidth_hz > 1meg
  let passed = $passed + 1
  set passed = $&passed
end

* output current noise of each replica
foreach side n p
  destroy all
  noise v(noise_$side) vx dec 1 10k 10meg
  setplot previous
  let density = onoise_spectrum
  if length(density) = 4
    let flicker = density[0]
    let low = density[2]
    let high = density[3]
    set noise_{$side}_10k = $&flicker
    set noise_{$side}_1m = $&low
    set noise_{$side}_10m = $&high
    let passed = $passed + 1
    set passed = $&passed
  end
end

* disabled, bias block included
alter vcen dc = 0
destroy all
op
let off_n = 1e9 * abs(i(vsense_n))
if length(off_n) = 1
  let off_p = 1e9 * abs(i(vsense_p))
  let off_supply = -1e9 * (i(vdd) + i(vbias))
  let vn_off = 1e3 * v(vn)
  let vp_off = 1e3 * (v(vdd) - v(vp))
  set off_n = $&off_n
  set off_p = $&off_p
  set off_supply = $&off_supply
  set vn_off = $&vn_off
  set vp_off = $&vp_off
  let passed = $passed + 1
  set passed = $&passed
end

if $passed = 7
  echo i_center_ua = $centre_16
  echo i_center_t0_ua = $centre_0
  echo i_center_t31_ua = $centre_31
  echo i_lo_t0_ua = $low_0
  echo i_hi_t0_ua = $high_0
  echo i_lo_t16_ua = $low_16
  echo i_hi_t16_ua = $high_16
  echo i_lo_t31_ua = $low_31
  echo i_hi_t31_ua = $high_31
  echo gm_us = $slope_16
  echo gm_t31_us = $slope_31
  echo linearity_pct = $linearity_16
  echo linearity_t31_pct = $linearity_31
  echo mismatch_pct = $mismatch_16
  echo mismatch_t31_pct = $mismatch_31
  echo power_mw = $power_16
  echo power_t31_mw = $power_31
  echo power_bias_mw = $power_bias_16
  echo noise_n_10k = $noise_n_10k
  echo noise_n_1m = $noise_n_1m
  echo noise_n_10m = $noise_n_10m
  echo noise_p_10k = $noise_p_10k
  echo noise_p_1m = $noise_p_1m
  echo noise_p_10m = $noise_p_10m
  echo off_n_na = $off_n
  echo off_p_na = $off_p
  echo off_supply_na = $off_supply
  echo vn_off_mv = $vn_off
  echo vp_off_mv = $vp_off
else
  echo error: only $passed of 7 analyses passed, no figures printed
end
.endc
.end
