ring oscillator: band sweep, tuning sensitivity, power and swing
.param icenter=50u iscale=1 code=31
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* supplies
Vsupply vdd 0 {vdd}
* the ring has a supply of its own, so its power leaves out the bias and loads
Vring vddring 0 {vdd}

* tuning bias as the v-to-i outputs present it
Ibiasn vdd vn {icenter*iscale}
Nbiasn vn vn 0 0 nmos_rvt nfin=8 l=40n
Ibiasp vp 0 {icenter*iscale}
Nbiasp vp vp vdd vdd pmos_rvt nfin=8 l=40n
Cvn vn 0 {5f*cfactor}
Cvp vp vdd {5f*cfactor}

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
Nloadn load out 0 0 nmos_rvt nfin=2 l=20n
Nloadp load out vdd vdd pmos_rvt nfin=2 l=20n
Cload load 0 {1f*cfactor}
Cdivload div 0 {1f*cfactor}

* start-up kick, so that 4 cycles of start-up are enough at every band
.ic v(out)=0

.options method=trap

.control
set numdgt = 10
let ncode = 32
let fband = vector(32)*0
let flow = vector(32)*0
let fhigh = vector(32)*0
let failures = 0

* frequency is taken over 8 cycles after 4 cycles of start-up, with a step
* of at most 1.5 ps (over 50 steps a cycle up to 13 GHz)
let tstop = 8e-9
let pass = 0
while pass < 3
  if pass = 0
    let scale = 1
  end
  if pass = 1
    let scale = 0.7
  end
  if pass = 2
    let scale = 1.3
  end
  alterparam iscale = $&scale
  let code = 0
  let tstop = 8e-9
  while code < ncode
    alterparam code = $&code
    reset
    tran 0.5p $&tstop 0 1.5p
    let half = v(vdd)[0]/2
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(out)=$&half rise=4 > /dev/null
    meas tran tlast when v(out)=$&half rise=12 > /dev/null
    let f = 0
    if tfirst > 0
      if tlast > tfirst
        let f = 8/(tlast-tfirst)
        let tstop = 14/f
      end
    end
    if f = 0
      let failures = failures + 1
      echo "ring: band $&code at iscale $&scale did not oscillate"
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
      let sens = (fhigh[best] - flow[best])/fband[best]/0.6
      echo "band_5g = $&best"
      echo "f_5g_ghz = $&fnom"
      echo "f_lo_ghz = $&flo"
      echo "f_hi_ghz = $&fhi"
      echo "sens = $&sens"
    end
  end
end

* power, swing and duty at that band
alterparam iscale = 1
alterparam code = $&best
reset
tran 0.5p 4n 0 1.5p
let half = v(vdd)[0]/2
let tfirst = -1
let tlast = -1
let thigh = -1
meas tran tfirst when v(out)=$&half rise=4 > /dev/null
meas tran tlast when v(out)=$&half rise=12 > /dev/null
meas tran thigh when v(out)=$&half fall=4 > /dev/null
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
