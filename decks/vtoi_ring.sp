vtoi and ring chain: tuning curve and local slope across the fine window

.options method=trap

* supplies
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* references and held voltage
* vhold sits x*vdd away from the ladder's vref tap, so the window follows the supply.
Xladder vmid vref vlo vhi vdd 0 ladder
Vx x 0 0
Bhold vhold 0 V=v(vref)+{vdd}*v(x)

* logic levels, each inverted by a kit inverter
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 1
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Bt0 lt0 0 V={vdd}*(1-v(t0))
Bt1 lt1 0 V={vdd}*(1-v(t1))
Bt2 lt2 0 V={vdd}*(1-v(t2))
Bt3 lt3 0 V={vdd}*(1-v(t3))
Bt4 lt4 0 V={vdd}*(1-v(t4))
Bb0 lb0 0 V={vdd}*(1-v(b0))
Bb1 lb1 0 V={vdd}*(1-v(b1))
Bb2 lb2 0 V={vdd}*(1-v(b2))
Bb3 lb3 0 V={vdd}*(1-v(b3))
Bb4 lb4 0 V={vdd}*(1-v(b4))
Xtrim0 lt0 trim0 vlogic 0 bench_inverter
Xtrim1 lt1 trim1 vlogic 0 bench_inverter
Xtrim2 lt2 trim2 vlogic 0 bench_inverter
Xtrim3 lt3 trim3 vlogic 0 bench_inverter
Xtrim4 lt4 trim4 vlogic 0 bench_inverter
Xband0 lb0 band0 vlogic 0 bench_inverter
Xband1 lb1 band1 vlogic 0 bench_inverter
Xband2 lb2 band2 vlogic 0 bench_inverter
Xband3 lb3 band3 vlogic 0 bench_inverter
Xband4 lb4 band4 vlogic 0 bench_inverter
Xen 0 en vlogic 0 bench_inverter
Xmc vlogic mc vlogic 0 bench_inverter

* chain
Xbias en ibias vdd 0 bias
Xvtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias en vn vp vdd 0 vtoi
Xring vn vp band0 band1 band2 band3 band4 out div vdd 0 ring

* loads: the buffer's first inverter on out, the prescaler on div
Nbuffer_n buffer out 0 0 nmos_rvt nfin=9 l=20n asej={fin_area(9)} adej={fin_area(9)} psej={fin_perimeter(9)} pdej={fin_perimeter(9)}
Nbuffer_p buffer out vdd vdd pmos_rvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)}
Cbuffer buffer 0 {1f*cfactor}
Xprescaler div mc prescaled vdd 0 prescaler
Ncounter_n counter prescaled 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Ncounter_p counter prescaled vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Cprescaled prescaled 0 {cwire}
Ccounter counter 0 {1f*cfactor}

* start from uic
* The operating point of the whole chain failed at some crossings, so every transient starts from uic: the
* ring kicked, the ladder taps at their dc values, every other node at zero. The count begins 1.5 ns in,
* once the centre current has settled.
.ic v(out)=0 v(xring.ring2)={vdd} v(xring.ring3)=0
.ic v(vmid)={vdd/2} v(vref)={vdd/2} v(vlo)={13*vdd/40} v(vhi)={27*vdd/40}

.control
set noaskquit
save v(out) v(vdd)

* vectors made before the first analysis live in the constants plot, so destroy all keeps them
let failures = 0
let target = 5e9
let points = 11
let spacing = 0.035
let freq = vector(32) * 0
let code = 0
let weight = 16
let trial = 0
let bit = 0
let level = 0
let chosen = 0
let index = 0
let offset = 0
let curve = vector(11) * 0
let slope = vector(11) * 0
let step = 0
let last = points - 1
let middle = (points - 1) / 2
let centre = 0
let deviation = 0
let start = 1.5e-9
let tstop = 7e-9
let reached = 0

* band search at vref and mid trim, then the faster neighbour, keeping the nearer
alter vx dc = 0
while weight >= 0.5
  if weight >= 1
    let trial = code + weight
  else
    let trial = code + 1
  end
  if trial < 32
    let bit = 0
    foreach pin vb0 vb1 vb2 vb3 vb4
      let level = floor(trial / 2^bit) % 2
      alter $pin dc = level
      let bit = bit + 1
    end
    destroy all
    tran 1p $&tstop 0 1p uic
    let reached = time[length(time) - 1]
    if reached < 0.999 * tstop
      let failures = failures + 1
    end
    let half = v(vdd)[0] / 2
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(out)=$&half td=$&start rise=1 > /dev/null
    meas tran tlast when v(out)=$&half td=$&start rise=13 > /dev/null
    if tfirst > 0 and tlast > tfirst
      let freq[trial] = 12 / (tlast - tfirst)
    else
      let failures = failures + 1
    end
    if weight >= 1 and freq[trial] <= target
      let code = trial
    end
  end
  let weight = weight / 2
end
let chosen = code
if code < 31
  if abs(freq[code + 1] - target) < abs(freq[code] - target)
    let chosen = code + 1
  end
end
let bit = 0
foreach pin vb0 vb1 vb2 vb3 vb4
  let level = floor(chosen / 2^bit) % 2
  alter $pin dc = level
  let bit = bit + 1
end
set band = $&chosen

* tuning curve at three trim codes, 12 cycles after the start at a 1 ps step
* Each point after the first runs for the start and 14 cycles of the point below it, which is the slower one. The stop
* time is rounded to a whole picosecond, because a stop a hair off the step grid ended one tt run with
* "timestep too small" in its last step.
foreach trim 8 16 31
  let bit = 0
  foreach pin vt0 vt1 vt2 vt3 vt4
    let level = floor($trim / 2^bit) % 2
    alter $pin dc = level
    let bit = bit + 1
  end
  let index = 0
  let tstop = 7e-9
  while index < points
    if index > 0 and curve[index - 1] > 0
      let tstop = 1e-12 * ceil(1e12 * (start + 14 / curve[index - 1]))
    end
    let offset = spacing * (index - middle)
    alter vx dc = offset
    destroy all
    tran 1p $&tstop 0 1p uic
    let reached = time[length(time) - 1]
    if reached < 0.999 * tstop
      let failures = failures + 1
    end
    let half = v(vdd)[0] / 2
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(out)=$&half td=$&start rise=1 > /dev/null
    meas tran tlast when v(out)=$&half td=$&start rise=13 > /dev/null
    let curve[index] = 0
    if tfirst > 0 and tlast > tfirst
      let curve[index] = 12 / (tlast - tfirst)
    else
      let failures = failures + 1
    end
    let index = index + 1
  end

  * local slope from a parabola through each point and its neighbours
  let step = spacing * v(vdd)[0]
  let slope[0] = (-3 * curve[0] + 4 * curve[1] - curve[2]) / (2 * step)
  let slope[last] = (3 * curve[last] - 4 * curve[last - 1] + curve[last - 2]) / (2 * step)
  let index = 1
  while index < last
    let slope[index] = (curve[index + 1] - curve[index - 1]) / (2 * step)
    let index = index + 1
  end
  print curve slope > tuning_t{$trim}.txt
  let centre = slope[middle]
  let deviation = 100 * vecmax(abs(slope / centre - 1))
  let f_lo = curve[0] / 1e9
  let f_mid = curve[middle] / 1e9
  let f_hi = curve[last] / 1e9
  let s_lo = slope[0] / 1e9
  let s_mid = centre / 1e9
  let s_hi = slope[last] / 1e9
  set f_lo_$trim = $&f_lo
  set f_mid_$trim = $&f_mid
  set f_hi_$trim = $&f_hi
  set s_lo_$trim = $&s_lo
  set s_mid_$trim = $&s_mid
  set s_hi_$trim = $&s_hi
  set deviation_$trim = $&deviation
end

* centre frequency at vref, trim 24
let bit = 0
foreach pin vt0 vt1 vt2 vt3 vt4
  let level = floor(24 / 2^bit) % 2
  alter $pin dc = level
  let bit = bit + 1
end
alter vx dc = 0
let tstop = 7e-9
destroy all
tran 1p $&tstop 0 1p uic
let reached = time[length(time) - 1]
if reached < 0.999 * tstop
  let failures = failures + 1
end
let half = v(vdd)[0] / 2
let tfirst = -1
let tlast = -1
meas tran tfirst when v(out)=$&half td=$&start rise=1 > /dev/null
meas tran tlast when v(out)=$&half td=$&start rise=13 > /dev/null
let f_mid_24 = 0
if tfirst > 0 and tlast > tfirst
  let f_mid_24 = 12 / (tlast - tfirst) / 1e9
else
  let failures = failures + 1
end
let centres = vector(4)
let centres[0] = $f_mid_8
let centres[1] = $f_mid_16
let centres[2] = f_mid_24
let centres[3] = $f_mid_31
let centre_spread = 100 * (vecmax(centres) - vecmin(centres)) / $f_mid_16

if failures = 0
  echo band = $band
  echo f_lo_t8_ghz = $f_lo_8
  echo f_mid_t8_ghz = $f_mid_8
  echo f_hi_t8_ghz = $f_hi_8
  echo slope_lo_t8_ghz_per_v = $s_lo_8
  echo slope_mid_t8_ghz_per_v = $s_mid_8
  echo slope_hi_t8_ghz_per_v = $s_hi_8
  echo slope_deviation_t8_pct = $deviation_8
  echo f_lo_t16_ghz = $f_lo_16
  echo f_mid_t16_ghz = $f_mid_16
  echo f_hi_t16_ghz = $f_hi_16
  echo slope_lo_t16_ghz_per_v = $s_lo_16
  echo slope_mid_t16_ghz_per_v = $s_mid_16
  echo slope_hi_t16_ghz_per_v = $s_hi_16
  echo slope_deviation_t16_pct = $deviation_16
  echo f_lo_t31_ghz = $f_lo_31
  echo f_mid_t31_ghz = $f_mid_31
  echo f_hi_t31_ghz = $f_hi_31
  echo slope_lo_t31_ghz_per_v = $s_lo_31
  echo slope_mid_t31_ghz_per_v = $s_mid_31
  echo slope_hi_t31_ghz_per_v = $s_hi_31
  echo slope_deviation_t31_pct = $deviation_31
  echo f_mid_t24_ghz = $&f_mid_24
  echo centre_spread_pct = $&centre_spread
else
  echo error: $&failures frequency readings failed, no figures printed
end
.endc
.end
