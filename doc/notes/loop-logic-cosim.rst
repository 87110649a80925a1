Logic in the transistor loop
============================

The loop bench runs the product logic (``rtl/sigwren_logic.sv``) in the same
ngspice run as the transistor loop, so the lock detector judges the closed
loop as the loop settles. Icarus runs the logic inside XSPICE's ``d_cosim``
model (``simulation="ivlng"``). The wrapper ``benches/loop_logic.sv`` places
the logic with a power-on reset and a small register master, and the bench
compiles both files for each run with the codes and waits of that run.

The logic reads ``ref``, ``early`` and ``phase0`` to ``phase4`` through one
``adc_bridge`` at half the supply. Its only outputs are the low byte of STATUS
(register address 3), which goes through one ``dac_bridge`` to the nodes
``logic_status0`` to ``logic_status7``. Nothing else connects to them, so the
bench keeps its own codes, ``loop_en`` and presets. Each phase pin carries
0.5 fF (scaled by ``cfactor``) for the synchroniser input that the logic
presents in the product.

Shortened waits
---------------

The bench holds the codes and closes the loop itself, 200 ps ahead of the
first reference edge after the divider's first edge, so the sequencer cannot spend its 24 + 16 cycles in
BIAS and PRESET or search and trim. ``BIAS_CYCLES``, ``PRESET_CYCLES`` and
``CLOSE_CYCLES`` are therefore module parameters with the product values as
defaults, and the wrapper sets them short. The wrapper writes CTRL with ratio
16 and both override enables, then BAND and TRIM with the model's codes, so
the sequencer goes from PRESET straight to CLOSE. The lock detector runs at its
product settings (``LOCK_RUN`` and ``LOSS_SPAN`` stay 64).

==============  ===========================================  ==================
Wait            Wrapper                                      Product
==============  ===========================================  ==================
BIAS_CYCLES     1                                            24
PRESET_CYCLES   2                                            16
CLOSE_CYCLES    first edge after closing less 1, at least 1  32
==============  ===========================================  ==================

Reference edges are counted from the first one after the reset is released
(150 ps ahead of it). The writes take edges 0 to 2, CLOSE starts after edge 3
and WATCH after edge 3 + ``CLOSE_CYCLES``. The first cycle that WATCH judges
reads the Johnson code sampled two and three edges earlier, so
``CLOSE_CYCLES`` is chosen to put both samples after the loop closes. With
the loop closing before edge 1 (at tt, ss and ff in the runs so far) WATCH judges its first
cycle at edge 5, and 64 good cycles later STATUS shows lock at the 67th
reference edge after closing. The run therefore holds 52 settling and 16 tail
cycles, and lock, spur and power are read on the last 16.

Johnson start state
-------------------

From ``uic`` the Johnson counter starts off its cycle and needs up to 10
divided edges to rejoin it. In the product this passes in PRESET, but in the
bench it reaches into WATCH and delays lock past the end of the run. The bench
therefore starts the counter on 00000 with an ``.ic`` on each flop's output,
latch node and precharged node. ``fdiv`` starts high, so every flop evaluates
at once, and the latch and precharged nodes must agree with the output that
the flop holds (latch high and precharged node low for a high output).

The first loop run at tt (``build/cosim/loop_tt``, schematic, 52 + 16 cycles)
set only the flop outputs. The counter started on 10101, passed 00010 and
00101, and was on its cycle from the fourth reference edge. WATCH judged its
first two cycles bad, so lock would have come at reference edge 69 after
closing, just after the run ended. That run read ``locked`` = 1 and
``logic_lock`` = 0 with STATUS in WATCH and ``lost`` = 0. A 24-cycle run at
the same codes (``build/cosim/diag_tt``, schematic) with the phases and
``early`` saved showed the codes above and ``early`` low at every reference
edge. Setting the precharged nodes alone gave 01010, since the flops then
evaluated with their latch nodes low.

With all three nodes set, an 8-cycle run (``build/cosim/diag3_tt``, schematic)
read 00000 at the first two reference edges and one advance at every edge
from the third on, with ``early`` low. WATCH then judges every cycle good from
its first, and STATUS shows lock at reference edge 67 after closing.

Warm start in the transistor runs
---------------------------------

The loop bench's settling run lets the lock detector count its 64 good cycles. The two transistor runs
that follow hold ten reference cycles only, and start at the settling run's lock point, so the wrapper's
``WARM`` parameter forces the detector's run counter to one short of lock while WATCH judges its first
cycle, and releases it before the next edge. One good cycle then takes the sequencer to LOCKED by its own
transition, and a cycle with no advance or with ``early`` high keeps it out, or sets ``lost`` once it is
there. A 14-edge Icarus run of the wrapper with a Johnson code that advances once a cycle read LOCKED from
the eighth edge with ``WARM`` set and WATCH to the end without it.

d_cosim
-------

``d_cosim`` delays its outputs by 1 ns unless ``delay`` is given, and the
bench sets 1 ps, as it does for the bridges. When the compiled program cannot
be opened (a relative path, since ngspice runs in the run folder), ngspice
only warns about mismatched input and output counts and runs on with the
STATUS nodes at zero. The bench passes an absolute path, fails on that warning,
and fails when STATUS ends in RESET. Vector ports map most significant bit
first to the bridge lists.

Results
-------

The loop bench at tt (``build/cosim/loop_tt``, schematic, band 19, trim 17)
ran with the first Johnson start above, so its ``logic_lock`` is 0 for that
reason. The bench now differs from that run only in the counter's start
state, which does not take part in the loop.

======================  =========
Figure                  tt
======================  =========
locked                  1
logic_lock              0
logic_state             6 (WATCH)
settle_ns               51.392
spur_dbc                -63.24
power_mw                3.1884
step_error_pct          3.0056
cpu_s                   2983.5
======================  =========

``cpu_s`` covers the blocks runs, the open-loop pre-run and the closed loop.
