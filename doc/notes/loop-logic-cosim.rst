Johnson counter off its cycle at the loop bench's start
=======================================================

The first loop bench run with the product logic in it, at tt (``build/cosim/loop_tt``, schematic, band 19,
trim 17, 52 settling and 16 tail cycles), read ``locked`` = 1 but ``logic_lock`` = 0, with STATUS in watch
(``logic_state`` 6) and ``lost`` = 0.

The Johnson counter has no reset, and from ``uic`` it starts off its cycle. That run set only the flop outputs.
The counter started on 10101, passed 00010 and 00101, and was on its cycle from the fourth reference edge. Watch
judged its first two cycles bad, so lock would have come at reference edge 69 after closing, just after the run
ended. A 24-cycle run at the same codes (``build/cosim/diag_tt``, schematic) with the phases and ``early`` saved
showed these codes and ``early`` low at every reference edge. Setting the precharged nodes alone gave 01010,
since the flops then evaluated with their latch nodes low. In the product the counter rejoins its cycle during
the preset wait, so only the bench is affected.

The bench now starts the counter on 00000 with an ``.ic`` on each flop's output, latch node and precharged node
(``johnson_ic`` in ``benches/loop_bench.py``, Testbenches, Loop bench). An 8-cycle run with all three set
(``build/cosim/diag3_tt``, schematic) read 00000 at the first two reference edges and one advance at every edge
from the third on, with ``early`` low, so watch judges every cycle good from its first and STATUS shows lock at
reference edge 67 after closing. The settling run now holds 54 settling and 16 tail cycles.
