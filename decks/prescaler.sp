prescaler testbench
.options method=trap
.csparam vsupply={vdd}
* top frequency of the corner, told apart by its supply
.csparam ftop={vdd > 0.72 ? 9e9 : (vdd < 0.68 ? 6.5e9 : 8e9)}

Vbench vdd 0 {vdd}
Vblock vblock 0 {vdd}

* clock through a kit inverter
Vclk clkin 0 PULSE({vdd} 0 0 15p 15p 85p 200p)
Nclkp clk clkin vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nclkn clk clkin 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Cclk clk 0 {cwire}
Vsense clk clkpin 0

* modulus control through a kit inverter
Vmc mcin 0 PULSE({vdd} {vdd} 0 15p 15p 1 2)
Nmcp mc mcin vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nmcn mc mcin 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Cmc mc 0 {cwire}

Xdivider clkpin mc out vblock 0 prescaler

* swallow counter input
Cout out 0 2f
Nloadp load out vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nloadn load out 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Cload load 0 {cwire}

* power-up state, clk low and both flip-flops cleared
* Every transient starts from uic, because at ss and -40 C the operating point with mc high turned every
* node to NaN in the first Newton iterations. A node starts at the level of the node that an on device
* ties it to, and a node between two off devices starts low. The sources start at their own level too,
* which halves the kick that the first step still gives mc and clk.
.param mcstart=0
.ic v(vdd)={vdd} v(vblock)={vdd} v(clkin)={vdd} v(mcin)={(1-mcstart)*vdd}
.ic v(clk)=0 v(mc)={mcstart*vdd} v(out)=0 v(load)={vdd}
.ic v(xdivider.a1t)={vdd} v(xdivider.a1m)={vdd} v(xdivider.a1)={vdd} v(xdivider.a1s)={mcstart*vdd}
.ic v(xdivider.b1)={vdd} v(xdivider.b1s)={vdd} v(xdivider.q1)=0 v(xdivider.q1s)=0 v(xdivider.q1b)={vdd}
.ic v(xdivider.a2t)=0 v(xdivider.a2)=0 v(xdivider.b2)={vdd} v(xdivider.b2s)=0 v(xdivider.q2)=0
.ic v(xdivider.q2s)=0

.control
set noaskquit
let vmid = vsupply / 2
set fmax = 0
set failed = 0

* ratio over 20 output cycles, from 2.5 GHz up until the first failure
foreach f 2.5e9 3e9 3.5e9 4e9 4.5e9 5e9 5.5e9 6e9 6.5e9 7e9 7.5e9 8e9 8.5e9 9e9 9.5e9 10e9 11e9 12e9 13e9 14e9 15e9 16e9 17e9 18e9 19e9 20e9 21e9 22e9 23e9 24e9 25e9 26e9
  set fixed = 1
  set tag = _2g5
  if $f = 5e9
    set tag = _5g
  end
  if abs($f - ftop) lt 1e6
    set tag = _top
  end
  if $f ne 2.5e9 and $f ne 5e9 and abs($f - ftop) gt 1e6
    set fixed = 0
  end
  if $failed = 1 and $f gt ftop
    break
  end
  if $failed = 1 and $fixed = 0
    continue
  end
  let period = 1 / $f
  let high = period / 2 - 15p
  * the step is capped off the picosecond grid, because a run whose steps land a few ulps
  * short of a clock breakpoint aborts with timestep too small (2 ps did at 2.5 GHz)
  let tmax = min(0.99p, period / 60)
  set good = 1

  foreach mcv 0 1
    let tstop = (2 + $mcv) * 25 * period
    let level = vsupply * (1 - $mcv)
    alterparam mcstart = $mcv
    reset
    alter @vmc[pulse] = [ $&level $&level 0 15p 15p 1 2 ]
    alter @vclk[pulse] = [ $&vsupply 0 0 15p 15p $&high $&period ]
    tran $&tmax $&tstop 0 $&tmax uic
    let first = -1
    let last = -1
    let low = 1
    let top = -1
    let ratio = -1

    * count the rising edges of out first, because a when measure past the last edge
    * is an ngspice error and a divider that drops edges is an expected end of the sweep
    let above = v(out) gt vmid
    let samples = length(above)
    let edges = mean(above[1,samples-1] gt above[0,samples-2]) * (samples - 1)
    if edges gt 22.5
      meas tran first when v(out)=$&vmid rise=3 > /dev/null
      meas tran last when v(out)=$&vmid rise=23 > /dev/null
    end
    if first gt 0 and last gt first
      let ratio = (last - first) / (20 * period)
      meas tran low min v(out) from=$&first to=$&last > /dev/null
      meas tran top max v(out) from=$&first to=$&last > /dev/null
    end
    if abs(ratio - 2 - $mcv) gt 0.01 or low gt 0.1 * vsupply or top lt 0.9 * vsupply
      set good = 0
    end
    if $fixed = 1 and ratio gt 0
      echo "ratio_mc$mcv$tag = $&ratio"
    end

    if $f = 5e9 and ratio gt 0
      let current = 0
      meas tran current avg i(vblock) from=$&first to=$&last > /dev/null
      let power = -current * vsupply * 1e6
      set suffix = _5g_uw
      if current lt 0
        echo "power_mc$mcv$suffix = $&power"
      end
      if $mcv = 0
        let rise = -1
        let fall = -1
        let charge = -1
        let lowfrac = 0.2 * vsupply
        let highfrac = 0.8 * vsupply
        let from = 20 * period
        let to = 20.5 * period
        meas tran rise trig v(out) val=$&lowfrac rise=5 targ v(out) val=$&highfrac rise=5 > /dev/null
        meas tran fall trig v(out) val=$&highfrac fall=5 targ v(out) val=$&lowfrac fall=5 > /dev/null
        meas tran charge integ i(vsense) from=$&from to=$&to > /dev/null
        if rise gt 0 and fall gt 0
          let rise = rise * 1e12
          let fall = fall * 1e12
          echo "out_rise_ps = $&rise"
          echo "out_fall_ps = $&fall"
        end
        if charge gt 0
          let load = charge / vsupply * 1e15
          echo "clk_load_ff = $&load"
        end
        let tout = -1
        let tclk = -1
        meas tran tout when v(out)=$&vmid rise=10 > /dev/null
        let window = tout - period
        meas tran tclk when v(clk)=$&vmid rise=1 td=$&window > /dev/null
        if tout gt 0 and tclk gt window
          let delay = (tout - tclk) * 1e12
          echo "delay_ps = $&delay"
        end
      end
    end
    destroy all
  end

  if abs($f - ftop) lt 1e6
    let topghz = $f / 1e9
    echo "top_ghz = $&topghz"
  end
  if $good = 1 and $failed = 0
    set fmax = $f
  end
  if $good = 0
    set failed = 1
  end
end
if $fmax gt 0
  let fmaxghz = $fmax / 1e9
  echo "fmax_ghz = $&fmaxghz"
end

* latest mc change after a rising out edge that still sets the next ratio, at the top frequency
let period = 1 / ftop
let high = period / 2 - 15p
let tmax = min(0.99p, period / 60)
let span = 2 * period
set window = 1e6
set found = 0
foreach start 0 1
  let level = vsupply * (1 - $start)
  let other = vsupply * $start
  let tstop = 30 * period
  alterparam mcstart = $start
  reset
  alter @vmc[pulse] = [ $&level $&level 0 15p 15p 1 2 ]
  alter @vclk[pulse] = [ $&vsupply 0 0 15p 15p $&high $&period ]
  tran $&tmax $&tstop 0 $&tmax uic
  let tout = -1
  let above = v(out) gt vmid
  let samples = length(above)
  let edges = mean(above[1,samples-1] gt above[0,samples-2]) * (samples - 1)
  if edges gt 7.5
    meas tran tout when v(out)=$&vmid rise=8 > /dev/null
  end
  set edge = $&tout
  destroy all
  set low = 0
  set upper = $&span
  set latest = -1
  repeat 7
    let middle = ($low + $upper) / 2
    let change = $edge + middle
    let tstop = $edge + 4 * period
    reset
    alter @vmc[pulse] = [ $&level $&other $&change 15p 15p 1 2 ]
    alter @vclk[pulse] = [ $&vsupply 0 0 15p 15p $&high $&period ]
    tran $&tmax $&tstop 0 $&tmax uic
    let tnext = -1
    let tmc = -1
    let above = v(out) gt vmid
    let samples = length(above)
    let edges = mean(above[1,samples-1] gt above[0,samples-2]) * (samples - 1)
    if $edge gt 0 and edges gt 8.5
      meas tran tnext when v(out)=$&vmid rise=9 > /dev/null
      meas tran tmc when v(mc)=$&vmid cross=1 td=$edge > /dev/null
    end
    if $edge gt 0 and tnext gt 0 and tmc gt 0
      let taken = tnext - $edge gt 2.5 * period
      if $start = 1
        let taken = not taken
      end
      if taken
        set low = $&middle
        let latest = (tmc - $edge) * 1e12
        set latest = $&latest
      else
        set upper = $&middle
      end
    end
    destroy all
  end
  if $latest gt 0
    set found = 1
    if $start = 0
      echo "mc_rise_window_ps = $latest"
    else
      echo "mc_fall_window_ps = $latest"
    end
    if $latest lt $window
      set window = $latest
    end
  end
end
if $found = 1
  let cycles = $window * 1e-12 * ftop
  echo "mc_window_ps = $window"
  echo "mc_window_cycles = $&cycles"
end
quit
.endc
.end
