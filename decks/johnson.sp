Johnson counter recovery from every start state, count rate and power

.options method=trap itl4=100
.param period=3.2n
.param start=0

Vsupply supply 0 {vdd}
Vblock blockvdd 0 {vdd}

* fdiv from a sine squared by kit inverters
* a sine source has no breakpoints, which stalled the timestep at ff with a pulse source
Vclock source 0 SIN({vdd/2} {vdd/2} {1/period} {period/4} 0 90)
Nshape1p shape source supply supply pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nshape1n shape source 0 0 nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nshape2p clock shape supply supply pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nshape2n clock shape 0 0 nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nclockp fdiv clock supply supply pmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nclockn fdiv clock 0 0 nmos_rvt nfin=1 l=20n asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Cfdiv fdiv 0 {cwire}
Croute fdiv 0 {1f*cfactor} $ sets fdiv edges near 30 ps at tt

Xcounter fdiv phase0 phase1 phase2 phase3 phase4 blockvdd 0 johnson

* synchroniser inputs
Nsync0p sync0 phase0 supply supply pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nsync0n sync0 phase0 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nsync1p sync1 phase1 supply supply pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nsync1n sync1 phase1 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nsync2p sync2 phase2 supply supply pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nsync2n sync2 phase2 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nsync3p sync3 phase3 supply supply pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nsync3n sync3 phase3 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nsync4p sync4 phase4 supply supply pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nsync4n sync4 phase4 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Csync0 phase0 0 {0.5f*cfactor}
Csync1 phase1 0 {0.5f*cfactor}
Csync2 phase2 0 {0.5f*cfactor}
Csync3 phase3 0 {0.5f*cfactor}
Csync4 phase4 0 {0.5f*cfactor}

* start state, bit i of start is phase i
* flops 1 and 3 hold the complement of their phase
.ic v(phase0)={vdd*(start - 2*floor(start/2))}
.ic v(xcounter.state1)={vdd*(1 - floor(start/2) + 2*floor(start/4))}
.ic v(phase2)={vdd*(floor(start/4) - 2*floor(start/8))}
.ic v(xcounter.state3)={vdd*(1 - floor(start/8) + 2*floor(start/16))}
.ic v(phase4)={vdd*floor(start/16)}
.ic v(phase1)={vdd*(floor(start/2) - 2*floor(start/4))}
.ic v(phase3)={vdd*(floor(start/8) - 2*floor(start/16))}

* the operating point fails at ff, so transients start from uic
* precharged nodes start high and output stacks low to hold the start state
.ic v(shape)=0 v(clock)={vdd} v(fdiv)=0 v(xcounter.clockbar)={vdd} v(xcounter.clock)=0
.ic v(xcounter.xflop0.dynamic)={vdd} v(xcounter.xflop0.hold)=0
.ic v(xcounter.xflop1.dynamic)={vdd} v(xcounter.xflop1.hold)=0
.ic v(xcounter.xflop2.dynamic)={vdd} v(xcounter.xflop2.hold)=0
.ic v(xcounter.xflop3.dynamic)={vdd} v(xcounter.xflop3.hold)=0
.ic v(xcounter.xflop4.dynamic)={vdd} v(xcounter.xflop4.hold)=0

.control
let legal = vector(32)*0
foreach state 0 1 3 7 15 31 30 28 24 16
  let legal[$state] = 1
end

* every start state at 312.5 MHz, then start 0 and the slowest start at rising rates
let stage = 0
let start = 0
let frequency = 312.5e6
let worst = 0
let slowest = 0
let errors = 0
let onebit = 1
let cycle = 0
let power_uw = 0
let excursion = 0
let good = 1
let low = 0
let high = 0
let tries = 0
let broken = 0
let dt = 1e-12
while stage lt 3
  let period = 1/frequency
  alterparam period = $&period
  alterparam start = $&start
  reset
  save v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) i(vblock) v(supply)
  let tstop = 12.5*period
  let tmax = period/100
  if tmax gt 0.99e-12
    let tmax = 0.99e-12
  end
  let ran = 0
  tran $&dt $&tstop 0 $&tmax uic
  let ran = time[length(time)-1] ge 0.999*tstop

  if ran eq 0
    let broken = 1
    let stage = 3
    break
  end
  linearize
  let half = v(supply)[0]/2

  * state after m edges, sampled just ahead of edge m+1
  let b0 = v(phase0) gt half
  let b1 = v(phase1) gt half
  let b2 = v(phase2) gt half
  let b3 = v(phase3) gt half
  let b4 = v(phase4) gt half
  let code = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4
  let first = 99
  let wrong = 0
  let single = 1
  let back = 0
  let last = 0
  let m = 0
  while m le 12
    let now = floor((m + 0.4)*period/dt)
    let c = code[now]
    if first eq 99
      if legal[c] eq 1
        let first = m
      end
    else
      let expect = 2*last - 33*floor(last/16) + 1
      if c ne expect
        let wrong = wrong + 1
      end
      let before = floor((m - 0.6)*period/dt)
      let flips = abs(b0[now]-b0[before]) + abs(b1[now]-b1[before]) + abs(b2[now]-b2[before]) + abs(b3[now]-b3[before]) + abs(b4[now]-b4[before])
      if flips ne 1
        let single = 0
      end
    end
    if m gt 0
      if back eq 0
        if c eq code[floor(0.4*period/dt)]
          let back = m
        end
      end
    end
    let last = c
    let m = m + 1
  end

  if stage eq 0
    if start eq 0
      let cycle = back
      let power_uw = -1e6*2*half*mean(i(vblock)[floor(1.4*period/dt),floor(11.4*period/dt)])

      * largest excursion of a phase that holds its value across an edge
      let excursion = 0
      foreach bit 0 1 2 3 4
        let wave = v(phase$bit)
        let m = 1
        while m le 12
          let before = floor((m - 0.6)*period/dt)
          let now = floor((m + 0.4)*period/dt)
          if (wave[before] gt half) eq (wave[now] gt half)
            if wave[now] gt half
              let away = 2*half - vecmin(wave[before,now])
            else
              let away = vecmax(wave[before,now])
            end
            if away gt excursion
              let excursion = away
            end
          end
          let m = m + 1
        end
      end
    end
    if first gt worst
      let worst = first
      let slowest = start
    end
    let errors = errors + wrong
    if single eq 0
      let onebit = 0
    end
    echo "start $&start edges $&first errors $&wrong"
    let start = start + 1
    if start eq 32
      let stage = 1
      let start = 0
      let frequency = 1e9
    end
  else
    if (first gt 10) or (wrong gt 0) or (single eq 0)
      let good = 0
    end
    if start eq 0
      if back ne 10
        let good = 0
      end
      let start = slowest
    else
      echo "rate $&frequency good $&good"
      let start = 0
      if stage eq 1
        if good
          let low = frequency
          let frequency = 1.25*frequency
        else
          let high = frequency
          let stage = 2
          let frequency = (low + high)/2
        end
      else
        if good
          let low = frequency
        else
          let high = frequency
        end
        let tries = tries + 1
        if tries ge 3
          let stage = 3
        end
        let frequency = (low + high)/2
      end
      let good = 1
    end
  end
  destroy all
end

if broken eq 0
  let edges_to_legal_max = worst
  let cycle_length = cycle
  let one_bit_steps = onebit
  let count_errors = errors
  let fmax_ghz = low/1e9
  let hold_excursion_mv = 1e3*excursion
  echo "edges_to_legal_max = $&edges_to_legal_max"
  echo "slowest_start = $&slowest"
  echo "cycle_length = $&cycle_length"
  echo "one_bit_steps = $&one_bit_steps"
  echo "count_errors = $&count_errors"
  echo "fmax_ghz = $&fmax_ghz"
  echo "power_uw = $&power_uw"
  echo "hold_excursion_mv = $&hold_excursion_mv"
else
  echo "johnson bench: a transient failed at start $&start and $&frequency Hz"
end
.endc
.end
