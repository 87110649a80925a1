ring oscillator: band sweep, tuning sensitivity, power and swing
.param preset=0 code=31
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* supplies
Vsupply vdd 0 {vdd}
* the ring has a supply of its own, so its power leaves out the bias and loads
Vring vddring 0 {vdd}

* tuning chain: bias, v-to-i at mid trim, held node on a ladder tap through the sampler's presets
* preset 0 holds vref, 1 vlo and 2 vhi
Vlow low 0 0
Vhigh high 0 {vdd}
Vsel_lo_in sel_lo_in 0 {preset == 1 ? 0 : vdd}
Vsel_mid_in sel_mid_in 0 {preset == 0 ? 0 : vdd}
Vsel_hi_in sel_hi_in 0 {preset == 2 ? 0 : vdd}
Xsel_lo sel_lo_in sel_lo vdd 0 bench_inverter
Xsel_mid sel_mid_in sel_mid vdd 0 bench_inverter
Xsel_hi sel_hi_in sel_hi vdd 0 bench_inverter
Xbias_en low bias_en vdd 0 bench_inverter
Xsample_off high sample_en vdd 0 bench_inverter
Xtrim_low high trim_low vdd 0 bench_inverter
Xtrim_high low trim_high vdd 0 bench_inverter
Xladder vmid vref vlo vhi vdd 0 ladder
Xsampler low vmid vhold vlo vref vhi sel_lo sel_mid sel_hi sample_en vdd 0 sampler
Xbias bias_en ibias vdd 0 bias
Xvtoi vhold vref trim_low trim_low trim_low trim_low trim_high ibias bias_en vn vp vdd 0 vtoi

* band code
Vband0 level0 0 {vdd*bit0}
Vband1 level1 0 {vdd*bit1}
Vband2 level2 0 {vdd*bit2}
Vband3 level3 0 {vdd*bit3}
Vband4 level4 0 {vdd*bit4}
Rband0 level0 band0 {300*rfactor}
Rband1 level1 band1 {300*rfactor}
Rband2 level2 band2 {300*rfactor}
Rband3 level3 band3 {300*rfactor}
Rband4 level4 band4 {300*rfactor}

Xring vn vp band0 band1 band2 band3 band4 out div vddring 0 ring

* output buffer input and prescaler input
Nloadn load out 0 0 nmos_rvt nfin=9 l=20n asej={fin_area(9)} adej={fin_area(9)} psej={fin_perimeter(9)} pdej={fin_perimeter(9)}
Nloadp load out vdd vdd pmos_rvt nfin=6 l=20n asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)}
Cload load 0 {1f*cfactor}
Cdivload div 0 {1f*cfactor}

* power-up state
* Every run starts from these values with uic and no operating point, because at ff ngspice's operating
* point search drove the device models to NaN on every node. The ladder taps start at their dc values,
* since their 2 pF takes tens of ns to charge, and out starts low to kick the ring.
.ic v(out)=0 v(vmid)={0.5*vdd} v(vref)={0.5*vdd} v(vlo)={0.325*vdd} v(vhi)={0.675*vdd}
+ v(vhold)={preset == 1 ? 0.325*vdd : (preset == 2 ? 0.675*vdd : 0.5*vdd)}

.options method=trap

.control
set numdgt = 10
let ncode = 32
let fband = vector(32)*0
let flow = vector(32)*0
let fhigh = vector(32)*0
let supply = vector(2)*0
let failures = 0

* frequency is taken over 8 cycles after 6 cycles of start-up, with a step
* of at most 1 ps, the limit for every transistor transient
let tstop = 12e-9
let pass = 0
while pass < 3
  if pass = 0
    let scale = 0
  end
  if pass = 1
    let scale = 1
  end
  if pass = 2
    let scale = 2
  end
  alterparam preset = $&scale
  let code = 0
  let tstop = 12e-9
  while code < ncode
    alterparam code = $&code
    reset
    tran 0.5p $&tstop 0 0.99p uic
    let half = v(vdd)[0]/2
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(out)=$&half rise=6 > /dev/null
    meas tran tlast when v(out)=$&half rise=14 > /dev/null
    let f = 0
    if tfirst > 0
      if tlast > tfirst
        let f = 8/(tlast-tfirst)
        let tstop = 16/f + 1n
      end
    end
    if f = 0
      let failures = failures + 1
      echo "ring: band $&code at preset $&scale did not oscillate"
    end
    if pass = 0
      let fband[code] = f
    end
    if pass = 1
      let flow[code] = f
    end
    if pass = 2
      let fhigh[code] = f
    end
    let supply[0] = v(vdd)[0]
    destroy all
    let code = code + 1
  end
  let pass = pass + 1
end

* band table
let code = 0
while code < ncode
  let value = fband[code]/1e9
  set c = "$&code"
  if code < 10
    set c = "0$&code"
  end
  if value > 0
    echo "f_band{$c}_ghz = $&value"
  end
  let code = code + 1
end

* steps, overlap and range
let monotonic = 1
let stepmax = 0
let overlap = 1e12
let code = 0
while code < ncode - 1
  let next = code + 1
  if fband[next] <= fband[code]
    let monotonic = 0
  end
  let step = fband[next]/fband[code] - 1
  if step > stepmax
    let stepmax = step
  end
  let gap = fhigh[code] - flow[next]
  if gap < overlap
    let overlap = gap
  end
  let code = code + 1
end
if failures = 0
  let stepmax = stepmax*100
  let overlap = overlap/1e6
  let ringlow = flow[0]/1e9
  let ringhigh = fhigh[31]/1e9
  echo "monotonic = $&monotonic"
  echo "step_max_pct = $&stepmax"
  echo "band_overlap_mhz = $&overlap"
  echo "ring_low_ghz = $&ringlow"
  echo "ring_high_ghz = $&ringhigh"
end

* band nearest 5 GHz
let best = 0
let error = 1e12
let code = 0
while code < ncode
  if abs(fband[code] - 5e9) < error
    if fband[code] > 0
      let error = abs(fband[code] - 5e9)
      let best = code
    end
  end
  let code = code + 1
end
if fband[best] > 0
  if flow[best] > 0
    if fhigh[best] > 0
      let fnom = fband[best]/1e9
      let flo = flow[best]/1e9
      let fhi = fhigh[best]/1e9
      let window = 0.35*supply[0]
      let slope_lo = (4*fband[best] - 3*flow[best] - fhigh[best])/window/1e9
      let slope_ref = (fhigh[best] - flow[best])/window/1e9
      let slope_hi = (3*fhigh[best] + flow[best] - 4*fband[best])/window/1e9
      echo "band_5g = $&best"
      echo "f_5g_ghz = $&fnom"
      echo "f_lo_ghz = $&flo"
      echo "f_hi_ghz = $&fhi"
      echo "slope_lo_ghz_per_v = $&slope_lo"
      echo "slope_ref_ghz_per_v = $&slope_ref"
      echo "slope_hi_ghz_per_v = $&slope_hi"
    end
  end
end

* power, swing and duty at that band
alterparam preset = 0
alterparam code = $&best
reset
tran 0.5p 5n 0 0.99p uic
let half = v(vdd)[0]/2
let tfirst = -1
let tlast = -1
let thigh = -1
meas tran tfirst when v(out)=$&half rise=6 > /dev/null
meas tran tlast when v(out)=$&half rise=14 > /dev/null
meas tran thigh when v(out)=$&half fall=6 > /dev/null
let period = (tlast - tfirst)/8
if tfirst > 0
  if tlast > tfirst
    if thigh > tfirst
      if thigh < tfirst + period
        let iring = 1
        let outmin = 1
        let outmax = -1
        meas tran iring avg i(Vring) from=$&tfirst to=$&tlast > /dev/null
        meas tran outmin min v(out) from=$&tfirst to=$&tlast > /dev/null
        meas tran outmax max v(out) from=$&tfirst to=$&tlast > /dev/null
        if iring < 0
          let power = -iring*2*half*1e3
          echo "power_mw = $&power"
        end
        if outmax > outmin
          echo "out_min_v = $&outmin"
          echo "out_max_v = $&outmax"
        end
        let duty = (thigh - tfirst)/period*100
        echo "duty_pct = $&duty"
      end
    end
  end
end
echo "failures = $&failures"
.endc
.end
