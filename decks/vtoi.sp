vtoi testbench: transfer, trim, tails, saturation, power and output noise into the ring's starving gates

* Sparse 1.3 rather than KLU, because KLU breaks .noise.
.options method=trap sparse

* supplies
* The block, the bias mirror and the ring have supplies of their own, so that power_mw counts only the block.
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vlogic vlogic 0 {vdd}
Vring vring 0 {vdd}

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

* the product's ring on vn and vp, band 16
* At dc the ring rests at its balance point, so only its gates load the block.
Xband_low vlogic band_low vlogic 0 bench_inverter
Xring vn vp band_low band_low band_low band_low vlogic out div vring 0 ring

.control
set noaskquit
set passed = 0

* vectors made before the first analysis live in the constants plot, so destroy all keeps them
let offsets = vector(3) * 0.175 - 0.175
let offset = 0
let step = 0
let index = 0
let margin_min = 1e6
let vd = 0
let vs = 0
let vds = 0
let vdsat = 0
let conducting = 0
let leg = 0

* transfer at three trim codes, output diode currents
foreach trim 0 16 31
  let code = $trim
  alter vc0 dc = code % 2
  alter vc1 dc = floor(code / 2) % 2
  alter vc2 dc = floor(code / 4) % 2
  alter vc3 dc = floor(code / 8) % 2
  alter vc4 dc = floor(code / 16) % 2
  destroy all
  save all @n.xvtoi.nout_n[ids] @n.xvtoi.nout_p[ids] @n.xvtoi.ncentre[ids]
  dc vx -0.175 0.175 0.005
  let in = abs(@n.xvtoi.nout_n[ids])
  let ip = abs(@n.xvtoi.nout_p[ids])
  if length(in) = 71
    let low = in[0]
    let high = in[70]
    * departure from the chord, which the pair and the expansion devices bend on purpose
    let linearity = 0
    if $trim > 0
      let line = low + (high - low) * (v(x) + 0.175) / 0.35
      let linearity = 100 * vecmax(abs(in - line)) / abs(high - low)
    end
    let mismatch = 100 * vecmax(abs(ip - in) / in)
    let slope = 1e6 * (in[36] - in[34]) / (v(vhold)[36] - v(vhold)[34])
    let power = -1e3 * i(vdd)[35] * v(vdd)[35]
    let power_bias = -1e3 * i(vbias)[35] * v(vbias)[35]
    let block = -1e6 * i(vdd)[35]
    let centre_device = 1e6 * abs(@n.xvtoi.ncentre[ids])[35]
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
    set block_$trim = $&block
    set centre_device_$trim = $&centre_device
    let passed = $passed + 1
    set passed = $&passed
  end
end

* tails and saturation at vlo, vref and vhi, trim 16
* A leg switched off still leaks a few hundred nA through its switch at zero vds, so conduction is taken from
* the trim code (the leg's bit, -1 for a device that is always on), never from the device's current.
set code = 16
alter vc0 dc = $code % 2
alter vc1 dc = floor($code / 2) % 2
alter vc2 dc = floor($code / 4) % 2
alter vc3 dc = floor($code / 8) % 2
alter vc4 dc = floor($code / 16) % 2
set devices = ( nbias ncentre nin1 nin2 nload1 nload2 nexp1 nexp2 nplus0 nplus1 nplus2 nplus3 nplus4 nminus0 nminus1 nminus2 nminus3 nminus4 nfold nfold_copy nsum_n nsum_copy nsum_cascode nsum_p nsink_p nout_p nsource_n nout_n )
set drains = ( ibias xvtoi.sum_n xvtoi.d1 xvtoi.d2 xvtoi.d1 xvtoi.d2 xvtoi.d1 xvtoi.d2 xvtoi.plus0 xvtoi.plus1 xvtoi.plus2 xvtoi.plus3 xvtoi.plus4 xvtoi.minus0 xvtoi.minus1 xvtoi.minus2 xvtoi.minus3 xvtoi.minus4 xvtoi.fold xvtoi.sum_n xvtoi.sum_n xvtoi.sum_x xvtoi.sum_p xvtoi.sum_p vp vp vn vn )
set sources = ( xvtoi.bias_deg xvtoi.centre_deg xvtoi.s1 xvtoi.s2 vdd vdd xvtoi.exp1 xvtoi.exp2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 xvtoi.sum_x vdd 0 vdd vdd 0 )
set legs = ( -1 -1 -1 -1 -1 -1 -1 -1 0 1 2 3 4 0 1 2 3 4 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 )
set margin_device = none
set points = ( lo ref hi )
while step < 3
  let offset = offsets[step]
  let step = step + 1
  set point = $points[$&step]
  alter vx dc = offset
  destroy all
  op
  let s1 = 1e3 * v(xvtoi.s1)
  let s2 = 1e3 * v(xvtoi.s2)
  let tail1 = 1e6 * abs(@n.xvtoi.nin1[ids])
  let tail2 = 1e6 * abs(@n.xvtoi.nin2[ids])
  if length(s1) = 1
    set s1_$point = $&s1
    set s2_$point = $&s2
    set tail1_$point = $&tail1
    set tail2_$point = $&tail2
    let passed = $passed + 1
    set passed = $&passed
  end
  let index = 1
  while index <= $#devices
    set device = $devices[$&index]
    set drain = $drains[$&index]
    set source = $sources[$&index]
    let vd = 0
    let vs = 0
    if $drain ne 0
      let vd = v($drain)
    end
    if $source ne 0
      let vs = v($source)
    end
    let vds = 1e3 * abs(vd - vs)
    let vdsat = 1e3 * @n.xvtoi.{$device}[vdssat]
    let leg = $legs[$&index]
    let conducting = 1
    if leg >= 0
      let conducting = floor($code / 2^leg) % 2
    end
    echo saturation $device v$point vds $&vds mV vdsat $&vdsat mV conducting $&conducting
    if conducting
      if vds - vdsat < margin_min
        let margin_min = vds - vdsat
        set margin_device = $device/v$point
      end
    end
    let index = index + 1
  end
end

* small-signal bandwidth at mid-scale, vhold = vref, into the ring's gates
alter vx dc = 0
alter vx ac = 1
destroy all
ac dec 20 1meg 100g
let gain = abs(v(vn))
let threshold = 0.7071 * gain[0]
meas ac bandwidth_hz when gain=$&threshold fall=1
if bandwidth_hz > 1meg
  let passed = $passed + 1
  set passed = $&passed
end

* output noise voltage at each starving gate
foreach side n p
  destroy all
  noise v(v$side) vx dec 1 10k 10meg
  setplot previous
  let density = onoise_spectrum
  if length(density) = 4
    let flicker = 1e9 * density[0]
    let low = 1e9 * density[2]
    let high = 1e9 * density[3]
    set noise_{$side}_10k = $&flicker
    set noise_{$side}_1m = $&low
    set noise_{$side}_10m = $&high
    let passed = $passed + 1
    set passed = $&passed
  end
end

* disabled, bias block included
* With both starving devices off, the ring's stage, foot and head nodes are held only by leakage, which at ff
* and -40 C is too small for Newton: the operating point turned to NaN there on some netlists and not on
* others. A 1 TOhm shunt on every node fixes them and adds under 1 pA a node to the supply figure.
option rshunt=1e12
alter vcen dc = 0
destroy all
op
let off_supply = -1e9 * (i(vdd) + i(vbias))
if length(off_supply) = 1
  let vn_off = 1e3 * v(vn)
  let vp_off = 1e3 * (v(vdd) - v(vp))
  set off_supply = $&off_supply
  set vn_off = $&vn_off
  set vp_off = $&vp_off
  let passed = $passed + 1
  set passed = $&passed
end

if $passed = 10
  echo i_center_ua = $centre_device_16
  echo i_block_ua = $block_16
  echo i_out_t16_ua = $centre_16
  echo i_out_t0_ua = $centre_0
  echo i_out_t31_ua = $centre_31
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
  echo s1_lo_mv = $s1_lo
  echo s2_lo_mv = $s2_lo
  echo s1_ref_mv = $s1_ref
  echo tail1_lo_ua = $tail1_lo
  echo tail1_ref_ua = $tail1_ref
  echo tail2_lo_ua = $tail2_lo
  echo tail2_ref_ua = $tail2_ref
  let ratio1 = $tail1_lo / $tail1_ref
  let ratio2 = $tail2_lo / $tail2_ref
  echo tail1_ratio_lo = $&ratio1
  echo tail2_ratio_lo = $&ratio2
  echo saturation_margin_min_mv = $&margin_min
  echo saturation_margin_device = $margin_device
  echo noise_vn_10k_nv = $noise_n_10k
  echo noise_vn_1m_nv = $noise_n_1m
  echo noise_vn_10m_nv = $noise_n_10m
  echo noise_vp_10k_nv = $noise_p_10k
  echo noise_vp_1m_nv = $noise_p_1m
  echo noise_vp_10m_nv = $noise_p_10m
  echo off_supply_na = $off_supply
  echo vn_off_mv = $vn_off
  echo vp_off_mv = $vp_off
else
  echo error: $passed of 10 analyses gave their figures, none printed
end
.endc
.end
