Calibration logic
=================

``sigwren_logic`` (``rtl/sigwren_logic.sv``) runs on the 312.5 MHz reference
clock. After reset it settles the bias, presets the held node, searches the
band at the calibration ratio of 4, trims the oscillator gain, closes the loop
at the programmed ratio and watches for lock. While locked, it steps the band
toward the centre when the held voltage drifts out of the comparator window.
Every output is a flop with an
asynchronous active-low reset, and there are no latches. ``model/logic.py`` is
its cycle-exact Python twin, which the loop model and the testbench use.

Ports
-----

============  =========  ======================================================
Port          Direction  Description
============  =========  ======================================================
clk           input      reference clock, rising edge
rst_n         input      asynchronous reset, active low
phase[4:0]    input      Johnson count of ``fdiv``, through two-flop synchronisers
early         input      PFD flag, synchronous to the reference
above         input      held voltage above vmid + 0.09 VDD, through two-flop synchronisers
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
============  =========  ======================================================

Sequence
--------

========  =====  ===========================================  =======================
State     Code   Action                                       Cycles
========  =====  ===========================================  =======================
reset     0      codes at 16, ``div_rst`` and ``cal`` high    1
bias      1      ``bias_en`` high, divider still in reset     24
preset    2      ``sel_mid`` high, divider counting at N = 4  16
search    3      five binary steps and one neighbour step     120
trim      4      count at vref, then at the lock-side preset  302
close     5      ``cal`` low, presets off, ``loop_en`` high   32
watch     6      waits for 64 clean cycles                    64 or more
locked    7      ``lock`` high                                until lost or restart
========  =====  ===========================================  =======================

From the release of reset the loop reads locked after 559 cycles (1.79 us)
when every cycle of the watch is clean. The loop model gives 1.7856 us at
every corner and ratio (``python3 -m model tests/cases/blocks_CORNER.json``
at tt, ss and ff, revision 520fa28). The waits of the bias, preset and close
states are module parameters (``BIAS_CYCLES``, ``PRESET_CYCLES`` and
``CLOSE_CYCLES``, 24, 16 and 32 by default). Only the transistor loop bench sets
them shorter, because it holds the codes and closes the loop itself. The control outputs are decoded from
the next state and registered with it, so they change on the same edge as
``state``.

Frequency count
---------------

The synchronised code is mapped to its index on the Johnson cycle, and each
cycle's advance is the index difference modulo 10. The count is exact while
the divided clock stays under 9 fref. A code changed by the logic's outputs at
one edge reaches the advance three edges later (the plant's cycle, then two
synchroniser flops), which the 4 settle cycles of every step cover. A code off
the cycle reads as index 0.

A ring at N fref gives 4N counts in a 16-cycle search window at the
calibration ratio (60, 64 and 68) and 36N in a 144-cycle trim window (540, 576
and 612). Each count carries up to one count of phase error at each end.

Band search
-----------

The first step tries band 16. Each step counts 16 cycles after 4 settle
cycles and keeps the trial bit when the count is below 4N (the ring is slow).
After the fifth step, the final trial band is counted against its neighbour on
the other side of the target (one band up when it was slow, one down when it
was fast), and the band with the smaller count error is kept. A tie keeps the
searched band, and at band 31 the neighbour step counts band 31 again. The
search only chooses the band. Whether the band can reach the target is judged
on the longer count of the trim state.

Gain trim
---------

The held node stays at vref for a 144-cycle count (C_mid). That count then
chooses the lock side: vhi when C_mid is below 36N (the band is slow at vref),
vlo otherwise. The held node is moved to that preset for a second 144-cycle
count (C_side) after 4 settle cycles. The measured difference is
D = C_side − C_mid on the upper side and C_mid − C_side on the lower side.
The trim becomes

    s ← round(s + k · (s · D_target / D − s))

with k = 3/4 on the lower side and, on the upper side, k = 11/8 when the step
lowers the code (D above D_target) and k = 3/2 when it raises it. The
half-window count does not grow in proportion to s. Over the tuning curves
measured at trims 8, 16 and 31 at tt, ss and ff it grows about as s^0.7 above
vref and s^1.2 to s^1.5 below it, so the proportional step is stretched on the
upper side and shortened on the lower side. A straight step toward a power law
falls short by more for a rise than for a fall, hence the two factors on the
upper side. A ring whose half window is exactly proportional to s is
over-corrected on the upper side, by up to one code for a 2.5% error at s = 16.

D_target is 81N/32 counts, held as an integer number of 32nds of a count (1215,
1296 and 1377). The numerator M = 11 D_target − 96 D or 12 D_target − 128 D
(upper side) or 6 D_target + 64 D (lower side) is formed in the first cycle
after the side count, s · M in the second, and the quotient s · M / (128 D) by
restoring division, two bits a cycle, in the next three. The last cycle rounds the
quotient's extra bit, so the step takes 6 cycles. The held node is back at
vref for those cycles, so the loop closes from vref, which is nearer the lock
point than the side preset. The trim starts from the code in use, which is 16
after reset and the previous result after a restart.

The loop model calibrates from reset with the twin on the blocks record of
each corner (``python3 -m model tests/cases/blocks_CORNER.json``, revision
520fa28) and gives the codes and loop figures below.

======  ===  ====  ====  ===============  ============
Corner  N    Band  Trim  Bandwidth (MHz)  Peaking (dB)
======  ===  ====  ====  ===============  ============
tt      15   19    14    14.90            0.13
tt      16   20    16    16.58            0.29
tt      17   22    14    14.94            0.13
ss      15   28    18    13.25            0.38
ss      16   29    18    12.71            0.26
ss      17   30    20    13.29            0.35
ff      15   3     11    15.89            0.00
ff      16   5     11    16.40            0.00
ff      17   7     11    16.63            0.00
======  ===  ====  ====  ===============  ============

When the chosen band is within a count of the target, the count decides the
side and either half of the window can be measured. The lock point is then
close to vref, where the local slope lies between the two half-window chords.

``cal_fail`` is set and the code clamped when D is zero or negative, M is zero
or negative, or the rounded result leaves 1 to 31.

Fine-window check
-----------------

At the end of the count at vref, ``cal_fail`` is set when C_mid differs from
36N by more than 34, 37 and 39 counts at N = 15, 16 and 17. These limits are
0.92 D_target rounded down, the trimmed half window less the trim's 8% error.
A band beyond them cannot reach the target inside vlo to vhi at the lowest
gain that the trim can leave. A band that lies within the last 8% of its half
window, about 0.5% of the target, is refused although its lock point would
fall just inside the presets, because the logic cannot tell it from one
that falls just outside. The check is made when the band was searched, also
with the trim override enabled, in which case the trim state ends after the
count at vref. A band set through the band override is not checked.

Lock and loss of lock
---------------------

In the watch state a cycle is clean when its advance is exactly one and
``early`` is low, and 64 clean cycles in a row set ``lock``. While ``cal_fail``
is set, the watch never ends, so a ring that cannot reach the target inside
vlo to vhi never reads locked, even when the loop settles beyond a preset.

While locked, ``lost`` is set by ``early`` reading 1 at any edge, or by a
second cycle whose advance is not one within 64 cycles of the first. A loss clears ``lock``,
sets ``lost`` and restarts the sequence from the preset state. ``lost`` stays
set until a write to STATUS clears it.

A loop at the end of its fine range 1.1% fast slips once in 91 cycles, which
the 64-cycle rules alone would accept. Its divided clock leads the reference,
so ``early`` reads 1 and it is never reported locked.

Drift tracking
--------------

The window comparators decide at the reference edge, ``above`` while the held
voltage is above vmid + 0.09 VDD and ``below`` while it is under
vmid − 0.09 VDD. Both can change close to the clock edge, so each passes two
synchroniser flops. In the locked state each side has its own counter of
consecutive cycles outside. On the 32nd such cycle of ``above`` the band is
stepped up by one (a held voltage above the window means the band is too
slow), and on the 32nd of ``below`` it is stepped down by one. Because of the
synchronisers, the band changes on the 34th reference edge counted from the
first one at which a comparator reads outside. A step clears both counters, so
the loop settles for at least 32 cycles before the window can cause another
step. An excursion of 31 cycles takes no step. Both counters are held clear
outside the locked state, and a loss of lock or a restart in the same cycle
wins over a step.

A step is taken only while step enable (CTRL bit 5, cleared at reset) is set.
Otherwise step pending (STATUS bit 3) is set on the 32nd cycle outside. It
stays set while the comparator keeps reading outside. It clears when the step
is taken, or on the third edge counted from the first one at which the
comparator reads inside again.
A pending step is taken on the edge after step enable is written. The band is
never stepped below 0 or above 31, and step pending is held there instead.

The logic keeps the direction of its last step. A step in the other direction
is taken only after the held voltage has read inside both taps (neither
``above`` nor ``below``) for 64 consecutive cycles since that step. Until then
the 32nd cycle outside in the other direction sets step pending and takes no
step. This stops hunting on a bank where one band is slower than the band below
it, where a step lands beyond the opposite tap. A step in the same direction
needs no such wait. The settling that follows a step crosses the window in a
few cycles (7 on the bank of ``drift_carry_error``, model plant at tt), well
short of 64.
The direction is forgotten on every entry to the preset state.

A band set through the band override belongs to the user and is never
stepped, although step pending still shows. The check uses the band override
enable that the last calibration took from CTRL.

The number of steps taken is kept in STATUS bits 15:8. It saturates at 255 and
is cleared on every entry to the preset state, so it counts the steps since
the last calibration.

A step moves the lock point toward vmid, and the output phase moves with it
over about one settling time, which keeps every cycle's advance at one and
``early`` low. In the logic bench (model plant on the blocks record of each
corner, revision 520fa28), the tt case steps band 20 to 21 at a held voltage
of 0.416 V (+0.094 VDD from vmid) and is at 0.349 V (−0.001 VDD) 300 cycles
later. The ss case steps band 29 to 28 at 0.270 V (−0.094 VDD) and is at
0.371 V (+0.058 VDD) 300 cycles later. The divided edge moves from 0.736 to
0.545 of a reference period after the reference at tt (1.2 rad) and from 0.326
to 0.653 at ss (2.1 rad). It stays between 0.326 and 0.736 of a period
throughout, far from a slip at 0 or 1, and lock holds through both.

Calibration failure
-------------------

``cal_fail`` is cleared on entry to the preset state and set by any of:

* the band's count at vref beyond the fine window,
* a trim result outside 1 to 31,
* a Johnson code off the cycle at any edge of the search or trim states.

The loop still closes on the codes found, so that the part still has a clock,
and STATUS shows the flag. When the band's count failed the fine window,
``lock`` also stays low until the next calibration, because the ring may then
be short of its range. A trim clamped at 1 or 31 or an off-cycle code leaves
the band's own check standing, and the loop may still read locked.

Registers
---------

=======  =======  ======  ====================================================
Address  Name     Bits    Field
=======  =======  ======  ====================================================
0        CTRL     1:0     ratio: 0 for 15, 1 for 16 (reset value), 2 for 17, 3 divides by 16
0        CTRL     2       band override enable
0        CTRL     3       trim override enable
0        CTRL     4       restart, write only, reads 0
0        CTRL     5       step enable, reset 0
1        BAND     4:0     band override value, reset 16
1        BAND     12:8    band in use, read only
2        TRIM     4:0     trim override value, reset 16
2        TRIM     12:8    trim in use, read only
3        STATUS   0       lock
3        STATUS   1       lost, write 1 to clear
3        STATUS   2       cal_fail
3        STATUS   3       step pending
3        STATUS   7:4     sequencer state
3        STATUS   15:8    band steps since the last calibration, saturating at 255
=======  =======  ======  ====================================================

A write to CTRL restarts the sequence from the preset state when it changes the
ratio or sets the restart bit, unless the sequence is still in reset or bias.
The band and trim override enables and values are read on the last cycle of
the preset state, and a write to them takes effect there and nowhere else.
A write that only changes step enable takes effect at once. With band override
enabled, the search state is skipped and the override value is used, so no
band error is checked. With trim override enabled, the trim state ends after
its count at vref and the override value is used.

Verification
------------

The cocotb testbench (``tests/logic/cases.py``) runs the RTL on Icarus Verilog
in a closed loop with the plant of the loop model (``model.plant.Plant``),
built from the blocks record of each corner (``tests/cases/blocks_CORNER.json``).
Every cycle the plant takes the RTL's outputs, the RTL and the twin take the
plant's ``phase``, ``early``, ``above`` and ``below``, and every output of the
RTL, together with the step pending and step count flops, must equal the
twin's. Each case also checks its own outcome.

=====================  ====================================================================
Case                   Outcome checked
=====================  ====================================================================
lock_N_CORNER          N = 15, 16, 17 at tt, ss and ff: lock within 625 cycles (2 us) of
                       reset, no ``cal_fail`` or ``lost``, lock held for 200 more cycles
unreachable_band       every band at half frequency: ``cal_fail``, band 31, no lock in
                       1875 cycles
slipping_fast          band 0 at mid trim scaled 1.1% fast at the lowest held voltage the
                       loop reaches: 8 to 14 slips in 1000 cycles and never locked
too_fast_early         ``early`` forced high after lock: lock clears, ``lost`` sets, no
                       relock in 1875 cycles
ratio_write            a write of ratio 17 while locked: preset state on the next cycle,
                       relock within 625 cycles at 17, ``lost`` stays low
frequency_jump         every band 25% faster while locked: ``lost``, then relock within
                       625 cycles on a slower band, ``lost`` held until cleared
johnson_off_cycle      code 01010 forced for 3 cycles during the search: ``cal_fail``
                       within 6 cycles and kept after the loop closes
trim_low_code          trim 8 with the upper-half gain 12% low and 12% high: the trim step
                       brings the half-window count difference within 8% of D_target
neighbour_midway       bands 2% slow and 4% fast, then 4% slow and 2% fast: the band
                       nearer 5 GHz is kept in both orders
drift_step_up_tt       step enable set, every band slowed by 0.005% a cycle after lock:
                       one step up after exactly 32 cycles of ``above``, step count 1,
                       lock held, held voltage back inside the window 300 cycles later
drift_step_down_ss     the same at ss with every band sped up: one step down after
                       exactly 32 cycles of ``below``
drift_pending          step enable clear, bands slowed until the held voltage is within
                       20% of the distance from the upper tap to vhi: step pending from the
                       32nd cycle outside and held, no step, lock held, then the step is
                       taken after step enable is written and lock holds
drift_band_31          bands spaced so that calibration keeps band 31, then slowed: step
                       pending held, no step, lock held
drift_band_0           bands spaced so that calibration keeps band 0, then sped up: step
                       pending held, no step, lock held
drift_excursion        ``above``, then ``below``, forced for 31 cycles: no step and no step
                       pending, then ``above`` forced for 34 cycles: exactly one step
drift_override         band 19 by override with step enable set, ``above`` forced for 40
                       cycles: no step, step pending shown and cleared after the window
drift_steps_saturate   step count loaded with 254, a step up and, after 64 cycles inside, a
                       step down: count 255
drift_carry_error      tt, band 20 at 0.997 of band 19, every band scaled so that band 20
                       meets the target at vref, slowed by 0.005% a cycle until the first
                       step and then held for 2600 cycles: steps upward only and at most
                       two, step pending held with ``below`` high, lock held
drift_reversal         tt, every band sped up by 0.005% a cycle until one step down, then
                       slowed until the step back up: one step down, one up, lock held
trim_count_phase       every corner and ratio, every band scaled 0.990 to 1.010 in 41 steps:
                       lock-side half window within 8% of 27N fref/384 after the trim, no
                       ``cal_fail``
trim_worst_loop        the runs at both ends of each sweep of trim_count_phase, run to lock:
                       model bandwidth and peaking at the lock point within the
                       specification's rows, read from ``signoff/sigwren.limits.toml``
fine_window_ends       tt, bands evenly spaced 4% apart, band 0 at +6.87% and +7.00% or
                       band 31 at −6.87% and −7.00% at vref, 8 count phases: never a lock
                       past vlo or vhi, never a held voltage past them with ``cal_fail``
                       clear
short_ring_slow_05,    tt, every band scaled so that band 31 at vhi is 0.5% (1.5%) under
short_ring_slow_15     the target at the trim that calibration finds, 8 count phases:
                       never locked
short_ring_fast_05,    the same with band 0 at vlo 0.5% (1.5%) over the target
short_ring_fast_15
override_timing        band and trim override written while locked with step enable set:
                       a forced run of ``above`` still steps the band and the trim is kept;
                       after a restart both override values are in use and no step is taken
=====================  ====================================================================

A count phase is set by releasing the divider from reset 0 to 3.5 ring cycles
along, in steps of 0.5, which moves every count window by up to seven eighths
of a count at N = 4. The trim sweep scales the ring instead, which moves the
phase and the band error together.

The ramps of the drift cases use the plant's ``frequency_scale``. Forced
window pins replace the plant's decisions for the logic only, so the plant's
held voltage still follows the band.

A case that fails stays in the testbench and is listed with its reason in
``tests/logic/misses.toml``. The reset test (``tests/logic/reset_test.sv``)
holds ``rst_n`` low for three cycles with ``phase``, ``early``, ``above``
and ``below`` unknown,
then counts every output bit that is not 0 or 1, at each read address, at
reset and on the two cycles after its release.

``benches/logic.py`` runs both and prints ``failures`` (failed or missing
cases outside the listed misses), ``listed_misses`` and ``reset_unknowns``.
It exits non-zero when a tool is missing, a simulation crashes or a result
cannot be read.

Synthesis
---------

Yosys (``read_slang rtl/sigwren_logic.sv; synth -top sigwren_logic``) maps the
block to 2740 generic cells, 202 of them flops, with no latches (revision 520fa28).
