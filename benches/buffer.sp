buffer testbench
.options method=trap
.param tper=200p tedge=40p

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* ring node
Vsrc src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
Rsrc src ring 300
Cring ring 0 {cwire}
Voffset ring in DC 0

Xbuffer in clk_p clk_n vdd 0 buffer

* serializer clock load
Cloadp clk_p 0 20f
Cloadn clk_n 0 20f
Nloadpp sinkp clk_p vload vload pmos_rvt nfin=2 l=20n
Nloadpn sinkp clk_p 0 0 nmos_rvt nfin=2 l=20n
Nloadnp sinkn clk_n vload vload pmos_rvt nfin=2 l=20n
Nloadnn sinkn clk_n 0 0 nmos_rvt nfin=2 l=20n

.control
set field = "[nfin]"
set devices = ( nstage1_pu nstage1_pd nstage2_pu nstage2_pd npass_n npass_p nsplit_pu nsplit_pd npre_p_pu npre_p_pd npre_n_pu npre_n_pd nlatch_n_pu nlatch_n_pd nlatch_p_pu nlatch_p_pd ndrive_p_pu ndrive_p_pd ndrive_n_pu ndrive_n_pd )
let samples = 50
let tper = 200p
let tstart = 1n
let tstop = tstart + 6*tper
setseed 11

set case = 0
set ok = 1
set duty_low = 100
set duty_high = 0
set duty_sum = 0
set duty_squares = 0
let cases = 3 + samples
repeat $&cases
  let next = $case + 1
  set case = "$&next"

  * stimulus for this case
  if $case = 2
    let offset = 0.05*$supply
    alter voffset dc = $&offset
  end
  if $case = 3
    alter voffset dc = 0
    let vlow = 0.05*$supply
    let vhigh = 0.95*$supply
    let width = tper/2 - 80p
    alter @vsrc[pulse] = [ $&vlow $&vhigh 0 80p 80p $&width $&tper ]
  end
  if $case = 4
    let width = tper/2 - 40p
    alter @vsrc[pulse] = [ 0 $supply 0 40p 40p $&width $&tper ]
  end
  if $case > 3
    foreach dev $devices
      let fins = 0
      let fins = @n.xbuffer.$dev$field
      if fins < 1
        set ok = 0
        echo "buffer: no device $dev"
      end
      let shift = 25m/sqrt(fins)*sgauss(0)
      alter n.xbuffer.$dev delvtrand = $&shift
    end
  end

  tran 0.5p $&tstop 0 0.5p
  let vh = v(vdd)[0]/2

  * crossings, -1 marks a failed measure
  let tpr1 = -1
  let tpr2 = -1
  let tpf = -1
  let tnf = -1
  let tnr = -1
  let tnf2 = -1
  meas tran tpr1 when v(clk_p)=$&vh rise=1 td=$&tstart > meas.log
  meas tran tpr2 when v(clk_p)=$&vh rise=2 td=$&tstart >> meas.log
  meas tran tpf when v(clk_p)=$&vh fall=1 td=$&tpr1 >> meas.log
  let window = tpr1 - tper/4
  meas tran tnf when v(clk_n)=$&vh fall=1 td=$&window >> meas.log
  let window = tpf - tper/4
  meas tran tnr when v(clk_n)=$&vh rise=1 td=$&window >> meas.log
  meas tran tnf2 when v(clk_n)=$&vh fall=1 td=$&tnr >> meas.log
  if tpr1 < 0 or tpr2 < 0 or tpf < 0 or tnf < 0 or tnr < 0 or tnf2 < 0
    set ok = 0
    echo "buffer: crossing measure failed in case $case"
  end
  let period = 1e12*(tpr2 - tpr1)
  let duty_p = 1e14*(tpf - tpr1)/period
  let duty_n = 1e14*(tnf2 - tnr)/period
  let skew = 1e12*(tnf - tpr1)
  let skew_fall = 1e12*(tnr - tpf)

  if $case = 1
    let vbottom = 0.2*v(vdd)[0]
    let vtop = 0.8*v(vdd)[0]
    let rise_p = -1
    let rise_n = -1
    let fall_p = -1
    let fall_n = -1
    let current = 1
    let window = tpr1 - tper/4
    meas tran rise_p trig v(clk_p) val=$&vbottom rise=1 td=$&window targ v(clk_p) val=$&vtop rise=1 td=$&window >> meas.log
    let window = tpf - tper/4
    meas tran fall_p trig v(clk_p) val=$&vtop fall=1 td=$&window targ v(clk_p) val=$&vbottom fall=1 td=$&window >> meas.log
    let window = tnr - tper/4
    meas tran rise_n trig v(clk_n) val=$&vbottom rise=1 td=$&window targ v(clk_n) val=$&vtop rise=1 td=$&window >> meas.log
    let window = tnf - tper/4
    meas tran fall_n trig v(clk_n) val=$&vtop fall=1 td=$&window targ v(clk_n) val=$&vbottom fall=1 td=$&window >> meas.log
    let tend = tstart + 5*tper
    meas tran current avg i(vdd) from=$&tstart to=$&tend >> meas.log
    if rise_p < 0 or rise_n < 0 or fall_p < 0 or fall_n < 0 or current > 0
      set ok = 0
      echo "buffer: edge or supply measure failed"
    end
    let rise = 1e12*rise_p
    if rise_n > rise_p
      let rise = 1e12*rise_n
    end
    let fall = 1e12*fall_p
    if fall_n > fall_p
      let fall = 1e12*fall_n
    end
    let power = -1e3*current*v(vdd)[0]
    let supply = v(vdd)[0]
    set supply = "$&supply"
    set duty_nominal = "$&duty_p"
    if $ok = 1
      echo "period_ps = $&period"
      echo "duty_p_pct = $&duty_p"
      echo "duty_n_pct = $&duty_n"
      echo "skew_ps = $&skew"
      echo "skew_fall_ps = $&skew_fall"
      echo "rise_ps = $&rise"
      echo "fall_ps = $&fall"
      echo "power_mw = $&power"
    end
  end

  if $case = 2
    let shift = duty_p - $duty_nominal
    if $ok = 1
      echo "duty_offset_shift_pct = $&shift"
    end
  end

  if $case = 3
    if $ok = 1
      echo "duty_slow_pct = $&duty_p"
    end
  end

  if $case > 3
    if duty_p < $duty_low
      set duty_low = "$&duty_p"
    end
    if duty_n < $duty_low
      set duty_low = "$&duty_n"
    end
    if duty_p > $duty_high
      set duty_high = "$&duty_p"
    end
    if duty_n > $duty_high
      set duty_high = "$&duty_n"
    end
    let total = $duty_sum + duty_p
    let squares = $duty_squares + duty_p^2
    set duty_sum = "$&total"
    set duty_squares = "$&squares"
  end
  destroy all
end

* mismatch spread over the samples
let mean = $duty_sum/samples
let sigma = sqrt($duty_squares/samples - mean^2)
if $ok = 1
  echo "duty_mc_low_pct = $duty_low"
  echo "duty_mc_high_pct = $duty_high"
  echo "duty_mc_sigma_pct = $&sigma"
end
.endc
.end
