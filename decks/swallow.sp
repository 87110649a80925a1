Swallow counter testbench
.options method=trap

* vco at 5 GHz or at the corner's top frequency (twice the top clk rate)
.param top=0
.param fmax={vdd > 0.72 ? 9g : (vdd < 0.68 ? 6.5g : 8g)}
.param fvco={top > 0.5 ? fmax : 5g}
.param level0=0 level1=0 levelcal=0 calstart=1 calstop=2
.param trst=3n

* supplies
Vsupply vdd 0 {vdd}
Vblock vblock 0 {vdd}
Vhalf half 0 {vdd/2}

* clock and static controls, each through a kit inverter
Vclock vcoin 0 PULSE(0 {vdd} 0 15p 15p {0.5/fvco-15p} {1/fvco})
Xvco vcoin vco vdd 0 bench_inverter
Vratio0 ratio0in 0 {vdd*(1-level0)}
Xratio0 ratio0in ratio0 vdd 0 bench_inverter
Vratio1 ratio1in 0 {vdd*(1-level1)}
Xratio1 ratio1in ratio1 vdd 0 bench_inverter
Vcal calin 0 PWL(0 {vdd*(1-levelcal)} {calstart} {vdd*(1-levelcal)} {calstart+15p} {vdd*levelcal}
+ {calstop} {vdd*levelcal} {calstop+15p} {vdd*(1-levelcal)})
Xcal calin cal vdd 0 bench_inverter
Vrst rstin 0 PWL(0 0 {trst} 0 {trst+15p} {vdd})
Xrst rstin rst vdd 0 bench_inverter
Cvco vco 0 {cwire}
Cratio0 ratio0 0 {cwire}
Cratio1 ratio1 0 {cwire}
Ccal cal 0 {cwire}
Crst rst 0 {cwire}

* prescaler, counter and the fdiv load
Xdivider vco mc clk vdd 0 prescaler
Xswallow clk ratio0 ratio1 cal rst mc fdiv vblock 0 swallow
Nloadn fdivb fdiv 0 0 nmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ 4 fins: pfd and johnson input
Nloadp fdivb fdiv vdd vdd pmos_rvt nfin=4 l=20n asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)} $ 4 fins: pfd and johnson input
Cload fdiv 0 1f
Cfdivb fdivb 0 {cwire}

.control
set low = _min
set high = _max
set delay = _ps
set millivolt = _mv

* divide ratios at 5 GHz and at the top frequency
foreach top 0 1
  foreach n 15 16 17 4
    alterparam top=$top
    alterparam levelcal=0
    if $n = 15
      alterparam level0=0
      alterparam level1=0
      set name = r15
    end
    if $n = 16
      alterparam level0=1
      alterparam level1=0
      set name = r16
    end
    if $n = 17
      alterparam level0=0
      alterparam level1=1
      set name = r17
    end
    if $n = 4
      alterparam level0=0
      alterparam level1=0
      alterparam levelcal=1
      set name = cal
    end
    set tag = ""
    if $top = 1
      set tag = _top
    end
    reset
    let tstop = 3.4e-9 + 9*$n*200e-12
    * start from zero (uic) because the operating point of the dynamic flops does not converge
    tran 1p $&tstop 0 1p uic

    * every measure starts from a sentinel, so a failed one is never printed
    let first = -1
    let second = -1
    let release = -1
    meas tran first when v(vcoin)=v(half) rise=10 > /dev/null
    meas tran second when v(vcoin)=v(half) rise=11 > /dev/null
    meas tran release when v(rst)=v(half) fall=1 > /dev/null
    let tvco = second - first
    let valid = (first gt 0) and (second gt 0) and (release gt 0)

    * eight fdiv edges after rst falls
    let edges = vector(8)
    let k = 0
    while k lt 8
      let edge = -1
      let rank = k + 1
      meas tran edge when v(fdiv)=v(half) rise=$&rank td=$&release > /dev/null
      let edges[k] = edge
      let valid = valid and (edge gt 0)
      let k = k + 1
    end
    if valid
      let counts = (edges[1,7] - edges[0,6])/tvco
      let average = mean(counts)
      let lowest = vecmin(counts)
      let highest = vecmax(counts)
      if ($top = 1) and ($n = 15)
        let fghz = 1e-9/tvco
        echo "f_top_ghz = $&fghz"
      end
      echo "n_$name$tag = $&average"
      echo "n_$name$tag$low = $&lowest"
      echo "n_$name$tag$high = $&highest"
    else
      echo "swallow: fdiv edges missing for $name$tag"
    end

    * clk to fdiv, and clk to mc where mc is used, at the fifth edge
    if valid
      let window = edges[4] - 120e-12
      let clock = -1
      meas tran clock when v(clk)=v(half) rise=1 td=$&window > /dev/null
      let late = (edges[4] - clock)*1e12
      if (clock gt window) and (clock lt edges[4])
        echo "fdiv_delay_$name$tag$delay = $&late"
        if ($n = 15) or ($n = 17)
          let rising = -1
          meas tran rising when v(mc)=v(half) rise=1 td=$&window > /dev/null
          let late = (rising - clock)*1e12
          let budget = tvco*1e12
          if rising gt clock
            echo "mc_delay_$name$tag$delay = $&late"
            echo "vco_period_$name$tag$delay = $&budget"
          else
            echo "swallow: no mc edge for $name$tag"
          end
        end
      else
        echo "swallow: no clk edge ahead of fdiv for $name$tag"
      end
    end

    * largest excursion of fdiv away from its rail over one period
    if valid
      let fall = -1
      let rise = edges[3]
      meas tran fall when v(fdiv)=v(half) fall=1 td=$&rise > /dev/null
      if (fall gt edges[3]) and (fall lt edges[4])
        let from = edges[3] + 60e-12
        let to = fall - 60e-12
        let dip = -1
        meas tran dip min v(fdiv) from=$&from to=$&to > /dev/null
        let from = fall + 60e-12
        let to = edges[4] - 60e-12
        let bump = -1
        meas tran bump max v(fdiv) from=$&from to=$&to > /dev/null
        let worst = 1e3*max(mean(v(vblock)) - dip, bump)
        if (dip gt 0) and (bump gt -0.5)
          echo "fdiv_glitch_$name$tag$millivolt = $&worst"
        end
      end
    end

    * power of the block alone, 5 GHz and ratio 01
    if valid and ($n = 16) and ($top = 0)
      let current = 1
      let from = edges[1]
      let to = edges[7]
      meas tran current avg i(vblock) from=$&from to=$&to > /dev/null
      let power = -current*mean(v(vblock))*1e6
      if current lt 0
        echo "power_uw = $&power"
      else
        echo "swallow: power measure failed"
      end
    end
    destroy all
  end
end

* cal pulse at 5 GHz and ratio 00 with no reset, counting the periods it takes to settle
alterparam top=0
alterparam level0=0
alterparam level1=0
alterparam levelcal=0
alterparam calstart=10n
alterparam calstop=22n
reset
tran 1p 52n 0 1p uic
let first = -1
let second = -1
meas tran first when v(vcoin)=v(half) rise=10 > /dev/null
meas tran second when v(vcoin)=v(half) rise=11 > /dev/null
let tvco = second - first
foreach phase 0 1
  if $phase = 0
    let start = 10.1e-9
    let count = 14
    let target = 4
    set name = cal_enter_periods
  else
    let start = 22.1e-9
    let count = 10
    let target = 15
    set name = cal_exit_periods
  end
  let edges = vector(count)
  let valid = first gt 0
  let k = 0
  while k lt count
    let edge = -1
    let rank = k + 1
    meas tran edge when v(fdiv)=v(half) rise=$&rank td=$&start > /dev/null
    let edges[k] = edge
    let valid = valid and (edge gt 0)
    let k = k + 1
  end
  if valid
    let counts = (edges[1,count-1] - edges[0,count-2])/tvco
    let settle = 0
    let k = 0
    while k lt count - 1
      if abs(counts[k] - target) gt 0.5
        let settle = k + 1
      end
      let k = k + 1
    end
    if settle lt count - 7
      echo "$name = $&settle"
    else
      echo "swallow: $name did not settle"
    end
  else
    echo "swallow: fdiv edges missing for $name"
  end
end
.endc
.end
