buffer testbench
.options method=trap
.csparam supply={vdd}

* band nearest 5 GHz on the bias and v-to-i chain at vref, told apart by the supply
.param band={vdd < 0.68 ? 29 : (vdd > 0.72 ? 1 : 19)}
.param bit0={floor(band/1)-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}
.csparam code={band}

* supplies
* The buffer has a supply of its own, so power_mw counts the buffer and the charging of its loads.
Vdd vdd 0 {vdd}
Vbuffer vbuffer 0 {vdd}
Vload vload 0 {vdd}

* static controls
Ven level_en 0 {vdd}
Ren level_en en {300*rfactor}
Vtrim level_trim 0 {vdd}
Rtrim0 0 trim0 {300*rfactor}
Rtrim1 0 trim1 {300*rfactor}
Rtrim2 0 trim2 {300*rfactor}
Rtrim3 0 trim3 {300*rfactor}
Rtrim4 level_trim trim4 {300*rfactor}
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
Rmc 0 mc {300*rfactor}
Cen en 0 {cwire}
Cmc mc 0 {cwire}
Ctrim0 trim0 0 {cwire}
Ctrim1 trim1 0 {cwire}
Ctrim2 trim2 0 {cwire}
Ctrim3 trim3 0 {cwire}
Ctrim4 trim4 0 {cwire}
Cband0 band0 0 {cwire}
Cband1 band1 0 {cwire}
Cband2 band2 0 {cwire}
Cband3 band3 0 {cwire}
Cband4 band4 0 {cwire}

* oscillator with its held input at vref
Xbias en ibias vdd 0 bias
Xladder vmid vref vlo vhi vdd 0 ladder
Xvtoi vref vref trim0 trim1 trim2 trim3 trim4 ibias en vn vp vdd 0 vtoi
Xring vn vp band0 band1 band2 band3 band4 ring div vdd 0 ring
Xprescaler div mc prescaled vdd 0 prescaler

* swallow counter input
Nswallowp swallow prescaled vdd vdd pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nswallown swallow prescaled 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Cprescaled prescaled 0 {2f*cfactor}
Cswallow swallow 0 {cwire}

Xbuffer ring clk_p clk_n vbuffer 0 buffer

* serializer clock load
Cloadp clk_p 0 20f
Cloadn clk_n 0 20f
Nloadpp sinkp clk_p vload vload pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nloadpn sinkp clk_p 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nloadnp sinkn clk_n vload vload pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nloadnn sinkn clk_n 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Csinkp sinkp 0 {cwire}
Csinkn sinkn 0 {cwire}

* known answer for the duty measure, 40% at mid-supply
Vcheck check 0 PULSE(0 {vdd} 0 10p 10p 70p 200p)

* power-up state
* Every run starts from uic, because at ss and -40 C the prescaler's operating point can turn every node to
* NaN. The ladder taps start at their dc values, since their 2 pF take tens of ns to charge, and the ring
* starts with out low against its own stages as a kick. The bias and V-to-I settle within the 2 ns before
* the first measured edge, but their power-up leaves vref a little high for tens of ns, which moves the duty
* by up to 0.1 point (ss).
.ic v(vmid)={0.5*vdd} v(vref)={0.5*vdd} v(vlo)={0.325*vdd} v(vhi)={0.675*vdd}
.ic v(ring)=0 v(xring.ring2)={vdd} v(xring.ring3)=0 v(div)=0 v(xring.dummy)={vdd}
.ic v(xbuffer.stage1)={vdd} v(xbuffer.stage2)=0 v(xbuffer.split_p)=0 v(xbuffer.split_n)={vdd}
.ic v(xbuffer.pre_p)={vdd} v(xbuffer.pre_n)=0 v(clk_p)=0 v(clk_n)={vdd} v(sinkp)={vdd} v(sinkn)=0

* prescaler with clk low, mc low and both flip-flops cleared, each node at the level that an on device
* ties it to, or low between two off devices
.ic v(xprescaler.a1t)={vdd} v(xprescaler.a1m)={vdd} v(xprescaler.a1)={vdd} v(xprescaler.a1s)=0
.ic v(xprescaler.b1)={vdd} v(xprescaler.b1s)={vdd} v(xprescaler.q1)=0 v(xprescaler.q1s)=0
.ic v(xprescaler.q1b)={vdd} v(xprescaler.a2t)=0 v(xprescaler.a2)=0 v(xprescaler.b2)={vdd}
.ic v(xprescaler.b2s)=0 v(xprescaler.q2)=0 v(xprescaler.q2s)=0 v(prescaled)=0 v(swallow)={vdd}

.control
set field = "[nfin]"
set devices = ( none stage1_pu stage1_pd stage2_pu stage2_pd )

* six cycles cover whole periods of the prescaler load at either modulus
let cycles = 6
let tstart = 2n
let tstop = 4.2n
let vh = supply/2
let vbottom = 0.2*supply
let vtop = 0.8*supply
let slow = supply lt 0.68
set failed = 0
set squares_p = 0
set squares_n = 0

let index = 0
foreach dev $devices
  foreach sign 0 -1 1
    let run = 0
    if index = 0 and $sign = 0
      let run = 1
    end
    if index > 0 and $sign <> 0 and slow = 1
      let run = 1
    end
    if run = 1
      if index > 0
        let fins = 0
        let fins = @n.xbuffer.n$dev$field
        if fins < 1
          set failed = 1
          echo "error: buffer bench has no device $dev"
        end
        let shift = $sign*25m/sqrt(fins)
        alter n.xbuffer.n$dev delvtrand = $&shift
      end

      save v(check) v(ring) v(clk_p) v(clk_n) i(vbuffer)
      tran 0.5p $&tstop 0 0.5p uic

      * duty over whole cycles at mid-supply
      foreach node check ring clk_p clk_n
        let first = -1
        let last = -1
        meas tran first when v($node)=$&vh rise=1 td=$&tstart > /dev/null
        let next = cycles + 1
        meas tran last when v($node)=$&vh rise=$&next td=$&tstart > /dev/null
        let high = 0
        let k = 1
        while k <= cycles
          let rising = -1
          let falling = -1
          let following = -1
          let next = k + 1
          meas tran rising when v($node)=$&vh rise=$&k td=$&tstart > /dev/null
          meas tran following when v($node)=$&vh rise=$&next td=$&tstart > /dev/null
          meas tran falling when v($node)=$&vh fall=$&k td=$&first > /dev/null
          if first < 0 or rising < 0 or falling < rising or following < falling
            set failed = 1
            echo "buffer: no crossing on $node in cycle $&k"
          end
          let high = high + falling - rising
          let k = k + 1
        end
        if last <= first
          set failed = 1
          echo "buffer: no whole cycles on $node"
          let last = first + 1
        end
        let duty_$node = 100*high/(last - first)
        let first_$node = first
        let last_$node = last
      end

      if abs(duty_check - 40) > 0.01
        set failed = 1
        echo "buffer: duty measure reads $&duty_check% on a 40% pulse"
      end

      if index = 0
        let tperiod = (last_clk_p - first_clk_p)/cycles
        let period = 1e12*tperiod
        let frequency = 1e-9/tperiod

        * skew of the complement at both edges
        let skew = -1
        let skew_fall = -1
        let tfall = -1
        let window = first_clk_p - tperiod/4
        meas tran tfall when v(clk_n)=$&vh fall=1 td=$&window > /dev/null
        let skew = 1e12*(tfall - first_clk_p)
        let tfall_p = -1
        let trise_n = -1
        meas tran tfall_p when v(clk_p)=$&vh fall=1 td=$&first_clk_p > /dev/null
        let window = tfall_p - tperiod/4
        meas tran trise_n when v(clk_n)=$&vh rise=1 td=$&window > /dev/null
        let skew_fall = 1e12*(trise_n - tfall_p)
        if tfall < 0 or tfall_p < 0 or trise_n < 0
          set failed = 1
          echo "buffer: skew measure failed"
        end

        * edges from 20 to 80%
        let rise_p = -1
        let fall_p = -1
        let rise_n = -1
        let fall_n = -1
        let early = first_clk_p - tperiod/4
        let late = first_clk_p + tperiod/4
        meas tran rise_p trig v(clk_p) val=$&vbottom rise=1 td=$&early targ v(clk_p) val=$&vtop rise=1 td=$&early > /dev/null
        meas tran fall_p trig v(clk_p) val=$&vtop fall=1 td=$&late targ v(clk_p) val=$&vbottom fall=1 td=$&late > /dev/null
        meas tran rise_n trig v(clk_n) val=$&vbottom rise=1 td=$&late targ v(clk_n) val=$&vtop rise=1 td=$&late > /dev/null
        meas tran fall_n trig v(clk_n) val=$&vtop fall=1 td=$&early targ v(clk_n) val=$&vbottom fall=1 td=$&early > /dev/null
        if rise_p <= 0 or fall_p <= 0 or rise_n <= 0 or fall_n <= 0
          set failed = 1
          echo "buffer: edge measure failed"
        end
        let rise_ring = -1
        let fall_ring = -1
        let early = first_ring - tperiod/4
        let late = first_ring + tperiod/4
        meas tran rise_ring trig v(ring) val=$&vbottom rise=1 td=$&early targ v(ring) val=$&vtop rise=1 td=$&early > /dev/null
        meas tran fall_ring trig v(ring) val=$&vtop fall=1 td=$&late targ v(ring) val=$&vbottom fall=1 td=$&late > /dev/null
        if rise_ring <= 0 or fall_ring <= 0
          set failed = 1
          echo "buffer: ring edge measure failed"
        end
        let ring_rise = 1e12*rise_ring
        let ring_fall = 1e12*fall_ring

        let rise = 1e12*rise_p
        if rise_n > rise_p
          let rise = 1e12*rise_n
        end
        let fall = 1e12*fall_p
        if fall_n > fall_p
          let fall = 1e12*fall_n
        end

        * buffer supply
        let current = 1
        meas tran current avg i(vbuffer) from=$&first_clk_p to=$&last_clk_p > /dev/null
        if current >= 0
          set failed = 1
          echo "buffer: supply measure failed"
        end
        let power = -1e3*current*supply

        set nominal_p = "$&duty_clk_p"
        set nominal_n = "$&duty_clk_n"
        if $failed = 0
          echo "band = $&code"
          echo "f_ghz = $&frequency"
          echo "duty_ring_pct = $&duty_ring"
          echo "ring_rise_ps = $&ring_rise"
          echo "ring_fall_ps = $&ring_fall"
          echo "duty_p_pct = $&duty_clk_p"
          echo "duty_n_pct = $&duty_clk_n"
          echo "skew_ps = $&skew"
          echo "skew_fall_ps = $&skew_fall"
          echo "rise_ps = $&rise"
          echo "fall_ps = $&fall"
          echo "power_mw = $&power"
        end
      end

      * shift for a one-sigma threshold offset
      if index > 0
        alter n.xbuffer.n$dev delvtrand = 0
        let shift_p = duty_clk_p - $nominal_p
        let shift_n = duty_clk_n - $nominal_n
        let sum_p = $squares_p + shift_p^2/2
        let sum_n = $squares_n + shift_n^2/2
        set squares_p = "$&sum_p"
        set squares_n = "$&sum_n"
        set name = {$dev}_up
        if $sign < 0
          set name = {$dev}_down
        end
        if $failed = 0
          echo "shift_p_{$name}_pct = $&shift_p"
          echo "shift_n_{$name}_pct = $&shift_n"
        end
      end
      destroy all
    end
  end
  let index = index + 1
end

if slow = 1 and $failed = 0
  let rss_p = sqrt($squares_p)
  let rss_n = sqrt($squares_n)
  echo "shift_rss_p_pct = $&rss_p"
  echo "shift_rss_n_pct = $&rss_n"
end
if $failed = 1
  echo "error: buffer bench measure failed"
end
.endc
.end
