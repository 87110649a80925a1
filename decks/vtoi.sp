vtoi testbench: transfer, trim, mismatch, power and output noise into the product ring, biased from the bias block

* Sparse 1.3 rather than KLU, because KLU breaks .noise.
* At ff the ring's mid-rail dc point needs more Newton iterations than the defaults, in op and in dc sweeps.
* With the default gmin of 1e-12 S the trim-16 sweep at ff lost its point at vx = 0.015. It holds every point
* with 1e-13 to 1e-16 S, and no figure at tt or ss moves with gmin.
.options method=trap sparse itl1=1000 itl2=1000 gmin=1e-14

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

* trim, band and enable levels, each inverted by a kit inverter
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
* band 16
Xband0 vlogic band0 vlogic 0 bench_inverter
Xband1 vlogic band1 vlogic 0 bench_inverter
Xband2 vlogic band2 vlogic 0 bench_inverter
Xband3 vlogic band3 vlogic 0 bench_inverter
Xband4 0 band4 vlogic 0 bench_inverter
Xmc vlogic mc vlogic 0 bench_inverter

Xbias en ibias vbias 0 bias
Xvtoi vhold vref trim0 trim1 trim2 trim3 trim4 ibias en vn vp vdd 0 vtoi

* load: the product ring on vn and vp, its buffer on out and the prescaler on div
Xring vn vp band0 band1 band2 band3 band4 out div vring 0 ring
Xbuffer out clk_p clk_n vring 0 buffer
Xprescaler div mc prescaled vring 0 prescaler
Ncounter_n counter prescaled 0 0 nmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Ncounter_p counter prescaled vring vring pmos_rvt nfin=2 l=20n asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Cprescaled prescaled 0 {cwire}
Ccounter counter 0 {1f*cfactor}

* The ring's dc solution is its unstable mid-rail point, which Newton misses at ff from a cold start, and
* at -40 C the prescaler's dynamic nodes have no dc definition. The nodesets guess both, while the .ic
* kicks the running ring off its mid-rail point.
.nodeset v(out)={vdd/2} v(xring.ring2)={vdd/2} v(xring.ring3)={vdd/2}
.nodeset v(xprescaler.a1t)={vdd} v(xprescaler.a1m)={vdd} v(xprescaler.a1)={vdd} v(xprescaler.a1s)=0
.nodeset v(xprescaler.b1)={vdd} v(xprescaler.b1s)={vdd} v(xprescaler.q1)=0 v(xprescaler.q1s)=0
.nodeset v(xprescaler.q1b)={vdd} v(xprescaler.a2t)=0 v(xprescaler.a2)=0 v(xprescaler.b2)={vdd}
.nodeset v(xprescaler.b2s)=0 v(xprescaler.q2)=0 v(xprescaler.q2s)=0

* start-up kick for the running ring, and the nodes that float once the ring stops
.ic v(out)=0 v(xring.ring2)={vdd} v(xring.ring3)=0
.ic v(xring.xstage1.foot)=0 v(xring.xstage2.foot)=0 v(xring.xstage3.foot)=0
.ic v(xring.xstage1.head)={vdd} v(xring.xstage2.head)={vdd} v(xring.xstage3.head)={vdd}
.ic v(xprescaler.q1)=0 v(xprescaler.q2)=0 v(xprescaler.a1s)=0 v(xprescaler.b2s)=0

.control
set noaskquit
set passed = 0
save v(x) v(vhold) v(vdd) v(vbias) v(vn) v(vp) v(out) i(vdd) i(vbias) @n.xvtoi.nout_n[ids] @n.xvtoi.nout_p[ids] @n.xvtoi.ncentre[ids]

* transfer at three trim codes
* The output current is the drain current of the block's own diodes, Nout_n on vn and Nout_p on vp.
foreach trim 0 16 31
  let code = $trim
  alter vc0 dc = code % 2
  alter vc1 dc = floor(code / 2) % 2
  alter vc2 dc = floor(code / 4) % 2
  alter vc3 dc = floor(code / 8) % 2
  alter vc4 dc = floor(code / 16) % 2
  destroy all
  dc vx -0.175 0.175 0.005
  let in = abs(@n.xvtoi.nout_n[ids])
  let ip = abs(@n.xvtoi.nout_p[ids])
  let icentre = abs(@n.xvtoi.ncentre[ids])
  if length(in) = 71
    let low = in[0]
    let high = in[70]
    * departure from the chord, which the expansion devices make about 15% at trim 16 on purpose
    let linearity = 0
    if $trim > 0
      let line = low + (high - low) * (v(x) + 0.175) / 0.35
      let linearity = 100 * vecmax(abs(in - line)) / abs(high - low)
    end
    let mismatch = 100 * vecmax(abs(ip - in) / in)
    let slope = 1e6 * (in[36] - in[34]) / (v(vhold)[36] - v(vhold)[34])
    let supply = -1e6 * i(vdd)[35]
    let power = -1e3 * i(vdd)[35] * v(vdd)[35]
    let power_bias = -1e3 * i(vbias)[35] * v(vbias)[35]
    let low = 1e6 * low
    let high = 1e6 * high
    let output = 1e6 * in[35]
    let centre = 1e6 * icentre[35]
    set low_$trim = $&low
    set high_$trim = $&high
    set output_$trim = $&output
    set centre_$trim = $&centre
    set linearity_$trim = $&linearity
    set mismatch_$trim = $&mismatch
    set slope_$trim = $&slope
    set supply_$trim = $&supply
    set power_$trim = $&power
    set power_bias_$trim = $&power_bias
    let passed = $passed + 1
    set passed = $&passed
  end
end

* small-signal bandwidth of vn at mid-scale, vhold = vref
alter vc4 dc = 1
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vx dc = 0
alter vx ac = 1
destroy all
ac dec 20 1meg 100g
let gain = abs(v(vn))
let threshold = 0.7071 * gain[0]
let bandwidth_hz = 0
meas ac bandwidth_hz when gain=$&threshold fall=1
if bandwidth_hz > 1meg
  let passed = $passed + 1
  set passed = $&passed
end

* output voltage noise on vn and vp
* .noise keeps its spectrum only when no save list is set
delete all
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

* running ring at mid-scale, vhold = vref
* The ring's edges kick vn and vp through the starving gates, so currents and power are averaged over
* eight whole ring periods after three of start-up.
alter vx ac = 0
save v(x) v(vhold) v(vdd) v(vbias) v(vn) v(vp) v(out) i(vdd) i(vbias) @n.xvtoi.nout_n[ids] @n.xvtoi.nout_p[ids] @n.xvtoi.ncentre[ids]
destroy all
tran 1p 4n 0 1p
let reached = time[length(time) - 1]
let half = v(vdd)[0] / 2
let tfirst = -1
let tlast = -1
meas tran tfirst when v(out)=$&half rise=3 > /dev/null
meas tran tlast when v(out)=$&half rise=11 > /dev/null
if reached > 3.99e-9 and tfirst > 0 and tlast > tfirst
  let centre_wave = abs(@n.xvtoi.ncentre[ids])
  let supply_wave = -i(vdd)
  meas tran centre_run avg centre_wave from=$&tfirst to=$&tlast > /dev/null
  meas tran supply_run avg supply_wave from=$&tfirst to=$&tlast > /dev/null
  meas tran vn_top max v(vn) from=$&tfirst to=$&tlast > /dev/null
  meas tran vn_bottom min v(vn) from=$&tfirst to=$&tlast > /dev/null
  meas tran vp_top max v(vp) from=$&tfirst to=$&tlast > /dev/null
  meas tran vp_bottom min v(vp) from=$&tfirst to=$&tlast > /dev/null
  let ring_ghz = 8e-9 / (tlast - tfirst)
  let centre_run = 1e6 * centre_run
  let power_run = 1e3 * supply_run * v(vdd)[0]
  let supply_run = 1e6 * supply_run
  let vn_ripple = 1e3 * (vn_top - vn_bottom)
  let vp_ripple = 1e3 * (vp_top - vp_bottom)
  set ring_ghz = $&ring_ghz
  set centre_run = $&centre_run
  set supply_run = $&supply_run
  set power_run = $&power_run
  set vn_ripple = $&vn_ripple
  set vp_ripple = $&vp_ripple
  let passed = $passed + 1
  set passed = $&passed
end

* disabled, bias block included
* The stopped ring leaves the prescaler's dynamic nodes with no dc path, and op fails on them at ff. The
* disabled state is therefore the transient's initial solution, which holds those nodes at their .ic values.
* The block's own nodes carry no .ic, so this is its dc state, the same as op on the block alone. It is read
* at time zero because the released ring nodes then kick vp through the starving gates for tens of ns.
alter vcen dc = 0
destroy all
tran 1p 10p 0 1p
let off_n = 1e9 * abs(@n.xvtoi.nout_n[ids][0])
if length(time) > 1
  let off_p = 1e9 * abs(@n.xvtoi.nout_p[ids][0])
  let off_supply = -1e9 * (i(vdd)[0] + i(vbias)[0])
  let vn_off = 1e3 * v(vn)[0]
  let vp_off = 1e3 * (v(vdd)[0] - v(vp)[0])
  set off_n = $&off_n
  set off_p = $&off_p
  set off_supply = $&off_supply
  set vn_off = $&vn_off
  set vp_off = $&vp_off
  let passed = $passed + 1
  set passed = $&passed
end

if $passed = 8
  echo i_center_ua = $centre_16
  echo i_center_t0_ua = $centre_0
  echo i_center_t31_ua = $centre_31
  echo i_out_ua = $output_16
  echo i_out_t0_ua = $output_0
  echo i_out_t31_ua = $output_31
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
  echo supply_ua = $supply_16
  echo power_mw = $power_16
  echo power_t31_mw = $power_31
  echo power_bias_mw = $power_bias_16
  echo noise_vn_10k_nv = $noise_n_10k
  echo noise_vn_1m_nv = $noise_n_1m
  echo noise_vn_10m_nv = $noise_n_10m
  echo noise_vp_10k_nv = $noise_p_10k
  echo noise_vp_1m_nv = $noise_p_1m
  echo noise_vp_10m_nv = $noise_p_10m
  echo ring_ghz = $ring_ghz
  echo i_center_run_ua = $centre_run
  echo supply_run_ua = $supply_run
  echo power_run_mw = $power_run
  echo vn_ripple_mv = $vn_ripple
  echo vp_ripple_mv = $vp_ripple
  echo off_n_na = $off_n
  echo off_p_na = $off_p
  echo off_supply_na = $off_supply
  echo vn_off_mv = $vn_off
  echo vp_off_mv = $vp_off
else
  echo error: only $passed of 8 analyses passed, no figures printed
end
.endc
.end
