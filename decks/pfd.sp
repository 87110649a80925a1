pfd testbench: up duty against phase, reset pulse, early and power

.param period=3.2n start=3.5n pct=50
.param route=1f

* supplies
Vblock vddblock 0 {vdd}
Vbench vddbench 0 {vdd}

* clocks, fb delayed by pct of a period
Vrefclock refclock 0 PULSE({vdd} 0 {start} 20p 20p {period/2-20p} {period})
Vfbclock fbclock 0 PULSE({vdd} 0 {start+pct/100*period} 20p 20p {period/2-20p} {period})
Nrefp ref refclock vddbench vddbench pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nrefn ref refclock 0 0 nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nfbp fb fbclock vddbench vddbench pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nfbn fb fbclock 0 0 nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Cref ref 0 {route*cfactor}
Cfb fb 0 {route*cfactor}

Xdut ref fb up dn early vddblock 0 pfd

* loads
Nupp upload up vddbench vddbench pmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nupn upload up 0 0 nmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Ndnp dnload dn vddbench vddbench pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Ndnn dnload dn 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nearlyp earlyload early vddbench vddbench pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nearlyn earlyload early 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Cupload upload 0 {cwire}
Cdnload dnload 0 {cwire}
Cearlyload earlyload 0 {cwire}

* Start with up and dn low. Either state is stable at dc, and up high would put
* the fb-first runs into the ref-first regime.
.ic v(xdut.upbar)={vdd} v(xdut.dnbar)={vdd}

.options method=trap

.control
set step = 0.5e-12
set stop = 25.6e-9
let first = 32000
let last = 51199
let periods = 3
let period = 3.2e-9

set fitted = ( 5 10 20 30 40 50 60 70 80 90 95 )
set edges = ( 0.5 1 2 96 97 98 99 )
set fbfirst = ( -5 -50 -95 )
set pcts = ( $fitted $edges $fbfirst )
set duties = ( )
set dnduties = ( )
set resets = ( )
set earlylows = ( )
set earlyhighs = ( )
set passed = 0

foreach pct $pcts
  alterparam pct = $pct
  reset
  tran $step $stop 0 1p

  * count only runs that reached the stop time
  let finish = time[length(time)-1]
  if finish > 25.5e-9
    let passed = $passed+1
    set passed = "$&passed"
  end

  linearize v(ref) v(up) v(dn) v(early) v(xdut.reset) v(vddblock) vblock#branch
  let half = v(vddblock)[0]/2
  let duty = 100*mean(v(up)[first,last] gt half)
  let dnduty = 100*mean(v(dn)[first,last] gt half)
  let width = 1e12*period*mean(v(xdut.reset)[first,last] gt half)
  let earlylow = vecmin(v(early)[first,last])/v(vddblock)[0]
  let earlyhigh = vecmax(v(early)[first,last])/v(vddblock)[0]
  set duties = ( $duties "$&duty" )
  set dnduties = ( $dnduties "$&dnduty" )
  set resets = ( $resets "$&width" )
  set earlylows = ( $earlylows "$&earlylow" )
  set earlyhighs = ( $earlyhighs "$&earlyhigh" )

  * edge rate and power at the lock point
  if $pct = 50
    let outside = (v(ref)[first,last] lt 0.2*v(vddblock)[0]) + (v(ref)[first,last] gt 0.8*v(vddblock)[0])
    let edge = 1e12*(last-first+1)*$step*(1-mean(outside))/(2*periods)
    let power = -1e6*v(vddblock)[0]*mean(vblock#branch[first,last])
    set edgeps = "$&edge"
    set poweruw = "$&power"
  end
  destroy all
end

* fill the vectors by index because compose loses values in this build
let count = 0
foreach pct $pcts
  let count = count+1
end
let pct = vector(count)
let duty = vector(count)
let dnduty = vector(count)
let width = vector(count)
let earlylow = vector(count)
let earlyhigh = vector(count)
let index = 0
foreach value $pcts
  let pct[index] = $value
  let index = index+1
end
let index = 0
foreach value $duties
  let duty[index] = $value
  let index = index+1
end
let index = 0
foreach value $dnduties
  let dnduty[index] = $value
  let index = index+1
end
let index = 0
foreach value $resets
  let width[index] = $value
  let index = index+1
end
let index = 0
foreach value $earlylows
  let earlylow[index] = $value
  let index = index+1
end
let index = 0
foreach value $earlyhighs
  let earlyhigh[index] = $value
  let index = index+1
end

if $passed < count
  echo "pfd bench: $passed of the runs completed, no figures"
  quit
end

* straight line through 5 to 95 percent
let x = 2*pi*pct[0,10]/100
let y = duty[0,10]
let gain = mean((x-mean(x))*(y-mean(y)))/mean((x-mean(x))^2)
let offset = mean(y)-gain*mean(x)
let fit = offset+gain*2*pi*pct/100
let residual = duty-fit
let inl = vecmax(abs(residual[0,10]))
let offsetps = offset/100*period*1e12

let index = 0
foreach name 05 10 20 30 40 50 60 70 80 90 95 005 01 02 96 97 98 99 fb_05 fb_50 fb_95
  let value = duty[index]
  echo "duty_$name = $&value"
  let index = index+1
end
echo "gain_pct_rad = $&gain"
echo "offset_ps = $&offsetps"
echo "inl_pct = $&inl"
let index = 11
foreach name 005 01 02 96 97 98 99
  let value = residual[index]
  echo "dev_$name = $&value"
  let index = index+1
end
let index = 18
foreach name 05 50 95
  let value = dnduty[index]
  echo "dn_duty_fb_$name = $&value"
  let index = index+1
end
let value = vecmin(width[0,10])
echo "reset_min_ps = $&value"
let value = vecmax(width[0,10])
echo "reset_max_ps = $&value"
let value = vecmax(earlyhigh[0,10]) gt 0.5
echo "early_ref_first = $&value"
let value = vecmin(earlylow[18,20]) gt 0.5
echo "early_fb_first = $&value"
let value = 100*vecmax(earlyhigh[0,10])
echo "early_peak_ref_first_pct = $&value"
let value = 100*vecmin(earlylow[18,20])
echo "early_dip_fb_first_pct = $&value"
echo "ref_edge_ps = $edgeps"
echo "power_uw = $poweruw"
.endc

.end
