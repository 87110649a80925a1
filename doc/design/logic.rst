Calibration logic
=================

``sigwren_logic`` (``rtl/sigwren_logic.sv``) runs on the 312.5 MHz reference clock. After reset it settles the
bias, presets the held node, searches the band at the calibration ratio of 4, trims the oscillator gain, closes
the loop at the programmed ratio and watches for lock. While locked, it steps the band toward the centre when
the held voltage drifts out of the window comparators' range. Every output is a flop with an asynchronous
active-low reset, and the block has no latches. ``model/logic.py`` is its cycle-exact Python twin, which the
loop model and the logic bench use.

Ports
-----

============  =========  ==============================================================
Port          Direction  Description
============  =========  ==============================================================
clk           input      reference clock, rising edge
rst_n         input      asynchronous reset, active low
phase[4:0]    input      Johnson count of ``fdiv``, through two-flop synchronisers
early         input      PFD flag, synchronous to the reference
above         input      held voltage over vmid + 0.09 VDD, through two-flop synchronisers
below         input      held voltage under vmid − 0.09 VDD, through two-flop synchronisers
addr[1:0]     input      register address
wdata[15:0]   input      write data, taken at the rising edge while ``we`` is high
we            input      write enable
rdata[15:0]   output     read data, combinational from ``addr``
band[4:0]     output     capacitor bank code, 31 is the fastest band
trim[4:0]     output     V-to-I scale s, 16 is mid-scale
ratio[1:0]    output     ``ratio0`` and ``ratio1`` of the swallow counter
cal           output     divide by 4
div_rst       output     holds the divider in reset
bias_en       output     bias and V-to-I enable
loop_en       output     PWM driver and sampler
sel_lo        output     held node to vlo
sel_mid       output     held node to vref
sel_hi        output     held node to vhi
lock          output     loop locked
lost          output     lock was lost, sticky
cal_fail      output     the last calibration failed
state[3:0]    output     sequencer state
============  =========  ==============================================================

Sequence
--------

========  =====  ================================================  ======================
State     Code   Action                                            Cycles
========  =====  ================================================  ======================
reset     0      codes at 16, ``div_rst`` and ``cal`` high         1
bias      1      ``bias_en`` high, divider still in reset          24
preset    2      ``sel_mid`` high, divider counting at N = 4       16
search    3      five binary steps and one neighbour step          120
trim      4      count at vref, count at the lock-side preset      302
close     5      ``cal`` low, presets off, ``loop_en`` high        32
watch     6      waits for 64 clean cycles in a row                64 or more
locked    7      ``lock`` high                                     until lost or restarted
========  =====  ================================================  ======================

With every watch cycle clean, ``lock`` is set on the 559th reference edge after reset is released, 558 periods
(1.786 µs) after the first. The loop model gives this figure at every corner and ratio (``lock_time`` row of
the two-core sign-off run of revision c314188, model on schematic measurements).

The control outputs are decoded from the next state and registered with it, so they change on the same edge as
``state``. The waits of the bias, preset and close states are module parameters (``BIAS_CYCLES``,
``PRESET_CYCLES`` and ``CLOSE_CYCLES``, 24, 16 and 32 by default). Only the loop bench sets them shorter, because
it holds the codes and closes the loop itself.

Frequency count
---------------

The synchronised code is mapped to its index on the ten-state Johnson cycle, and each cycle's advance is the
index difference modulo 10. The count is exact while the divided clock stays under 9 fref. A code off the cycle
reads as index 0. A code changed by the logic's outputs at one edge reaches the advance three edges later (the
plant's cycle, then two synchroniser flops), which the 4 settle cycles at the start of every count cover.

A ring at N fref gives 4N counts in a 16-cycle search window at the calibration ratio (60, 64 and 68) and 36N in
a 144-cycle trim window (540, 576 and 612). Each count carries up to one count of phase error at each end.

Band search
-----------

The first step tries band 16. Each step counts 16 cycles after 4 settle cycles and keeps the trial bit when the
count is below 4N, that is when the ring is slow. After the fifth step the final trial band is counted against
its neighbour on the other side of the target (one band up when it was slow, one down when it was fast), and
the band with the smaller count error is kept. A tie keeps the searched band, and at band 31 the neighbour step
counts band 31 again. The search only chooses the band. Whether the band can reach the target is judged on the
longer count of the trim state.

Gain trim
---------

The held node stays at vref for a 144-cycle count, C_mid. That count chooses the lock side: vhi when C_mid is
below 36N (the band is slow at vref), vlo otherwise. The held node is then moved to that preset for a second
144-cycle count, C_side, after 4 settle cycles. The measured difference is D = C_side − C_mid on the upper side
and D = C_mid − C_side on the lower side, and the trim becomes

    s ← round(s + k · (s · D_target / D − s))

with the step factor k below.

===========  ===============================  ======
Side         Step                             k
===========  ===============================  ======
upper (vhi)  lowers the code (D over target)  11/8
upper (vhi)  raises the code                  3/2
lower (vlo)  either way                       3/4
===========  ===============================  ======

The half-window count does not grow in proportion to s. Over the tuning curves measured at trims 8, 16 and 31
at tt, ss and ff it grows about as s^0.7 above vref and as s^1.2 to s^1.5 below it, so the proportional step is
stretched on the upper side and shortened on the lower side. A straight step toward a power law falls shorter
for a rise than for a fall, hence the two upper-side factors. A ring whose half window is exactly proportional
to s is over-corrected on the upper side, by up to one code for a 2.5% error at s = 16.

D_target is 81N/32 counts, which puts the lock-side half window at 27N fref/384. It is held as an integer
number of 32nds of a count.

====  ================  ===========
N     D_target (32nds)  Fine window
====  ================  ===========
15    1215              34 counts
16    1296              37 counts
17    1377              39 counts
====  ================  ===========

The step takes 6 cycles after the side count. The numerator M (11 D_target − 96 D or 12 D_target − 128 D on
the upper side, 6 D_target + 64 D on the lower side) is formed in the first cycle, s · M in the second, and the
quotient s · M / (128 D) by restoring division, two bits a cycle, in the next three. The last cycle rounds the
quotient's extra bit. The held node is back at vref for those cycles, so the loop closes from vref, which is
nearer the lock point than the side preset. The trim starts from the code in use, which is 16 after reset and
the previous result after a restart.

When the chosen band is within a count of the target, the count decides the side and either half of the window
can be measured. The lock point is then close to vref, where the local slope lies between the two half-window
chords. The codes that calibration reaches on the blocks records are given in Loop model (Results).

Fine-window check
-----------------

At the end of the count at vref, the band fails its check when C_mid differs from 36N by more than the fine
window of the table above. The limit is 0.92 D_target rounded down, the trimmed half window less the trim's 8%
error. A band beyond it cannot reach the target inside vlo to vhi at the lowest gain that the trim can leave. A
band within the last 8% of its half window, about 0.5% of the target, is refused although its lock point would
fall just inside the presets, because the logic cannot tell it from one that falls just outside.

The check is made whenever the band was searched, also with the trim override enabled, in which case the trim
state ends after the count at vref. A band set through the band override is not checked.

Lock and loss of lock
---------------------

In the watch state a cycle is clean when its advance is exactly one and ``early`` is low, and 64 clean cycles in
a row set ``lock``. While the band's fine-window check has failed, the watch never ends, so a ring that cannot
reach the target inside vlo to vhi never reads locked, even when the loop settles beyond a preset.

While locked, ``lost`` is set by ``early`` reading 1 at any edge, or by a second cycle whose advance is not one
within 64 cycles of the first. A loss clears ``lock``, sets ``lost`` and restarts the sequence from the preset
state. ``lost`` stays set until it is cleared through STATUS.

A loop at the end of its fine range 1.1% fast slips once in 91 cycles, which the 64-cycle rules alone would
accept. Its divided clock leads the reference, so ``early`` reads 1 and it is never reported locked.

Calibration failure
-------------------

``cal_fail`` is cleared on entry to the preset state and set by any of:

* the band's count at vref beyond the fine window,
* a trim result outside 1 to 31 (D or M zero or negative, or the rounded quotient out of range), which is
  clamped to 1 or 31,
* a Johnson code off the cycle at any edge of the search or trim states.

The loop still closes on the codes found, so that the part still has a clock, and STATUS shows the flag. Only
the fine-window failure also holds ``lock`` low until the next calibration, because the ring may then be short
of its range. A clamped trim or an off-cycle code leaves the loop free to read locked.

Drift tracking
--------------

The window comparators decide at the reference edge, ``above`` while the held voltage is over vmid + 0.09 VDD
and ``below`` while it is under vmid − 0.09 VDD. Both can change close to the clock edge, so each passes two
synchroniser flops. In the locked state each side has its own counter of consecutive cycles outside. On the
32nd such cycle of ``above`` the band is stepped up by one, because a held voltage above the window means that
the band is too slow, and on the 32nd of ``below`` it is stepped down by one. Because of the synchronisers the
band changes on the 34th reference edge counted from the first one at which a comparator reads outside. An
excursion of 31 cycles takes no step. A step clears both counters, so the loop settles for at least 32 cycles
before the window can cause another step. Both counters are held clear outside the locked state, and a loss of
lock or a restart in the same cycle wins over a step.

A step is taken only while step enable is set. Otherwise step pending is set on the 32nd cycle outside and stays
set while the comparator keeps reading outside. It clears when the step is taken, or on the third edge counted
from the first one at which the comparator reads inside again. A pending step is taken on the edge after step
enable is written. The band is never stepped below 0 or above 31, and step pending is held there instead.

The logic keeps the direction of its last step. A step in the other direction is taken only after the held
voltage has read inside both taps for 64 consecutive cycles since that step, and until then the 32nd cycle
outside sets step pending and takes no step. This stops hunting on a bank where one band is slower than the
band below it, where a step lands beyond the opposite tap. A step in the same direction needs no wait. The
settling that follows a step crosses the window in a few cycles (7 on the bank of the logic bench's
``drift_carry_error`` case, model plant at tt), well short of 64. The direction is forgotten on every entry to
the preset state.

A band set through the band override belongs to the user and is never stepped, although step pending still
shows. The check uses the band override enable that the last calibration took from CTRL. The number of steps
taken since the last calibration is kept in STATUS. It saturates at 255 and is cleared on every entry to the
preset state.

A step moves the lock point toward vmid, and the output phase follows over about one settling time, which
keeps every cycle's advance at one and ``early`` low.

.. list-table:: One drift step in the logic bench (model plant on the blocks record of each corner, revision 520fa28)
   :header-rows: 1

   * - Case
     - Step
     - Held voltage at the step
     - 300 cycles later
     - Divided edge, share of a period after the reference
   * - ``drift_step_up_tt``
     - band 20 to 21
     - 0.416 V (+0.094 VDD from vmid)
     - 0.349 V (−0.001 VDD)
     - 0.736 to 0.545 (1.2 rad)
   * - ``drift_step_down_ss``
     - band 29 to 28
     - 0.270 V (−0.094 VDD)
     - 0.371 V (+0.058 VDD)
     - 0.326 to 0.653 (2.1 rad)

The divided edge stays between 0.326 and 0.736 of a period throughout both steps, far from a slip at 0 or 1,
and lock holds. The drift case that moves the die between extremes of temperature and supply is described in
Drift after calibration.

Registers
---------

The bit map of CTRL, BAND, TRIM and STATUS is given in the datasheet (Registers). The rules of their timing
follow.

* A write to CTRL restarts the sequence from the preset state when it changes the ratio or sets the restart bit,
  unless the sequence is still in reset or bias.
* The band and trim override enables and values are read on the last cycle of the preset state, and a write to
  them takes effect there and nowhere else.
* A write that only changes step enable takes effect at once.
* With band override enabled, the search state is skipped and the override value is used, so no band error is
  checked. With trim override enabled as well, the trim state is skipped too.
* With trim override enabled and the band searched, the trim state ends after its count at vref and the
  override value is used.
* Writing 1 to the lost bit of STATUS clears ``lost``.

Synthesis
---------

Yosys (``read_slang rtl/sigwren_logic.sv; synth -top sigwren_logic``) maps the block to 2740 generic cells,
202 of them flops, with no latches (revision 520fa28). The routed block is described in Logic flow.
