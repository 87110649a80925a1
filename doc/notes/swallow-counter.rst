Swallow counter
===============

The swallow counter divides the prescaler output clk by the program count M
and tells the prescaler, through mc, which clk cycles to stretch to three VCO
cycles. The total division is N = 2M + S. Because S is never more than one,
the swallow counter reduces to the decode of one state of the program counter,
and the block contains a single four-stage twisted-ring counter of TSPC flops
and 66 transistors.

Ports
-----

======  =========  =====================================================
Port    Direction  Function
======  =========  =====================================================
clk     input      prescaler output, up to 4.5 GHz
ratio0  input      ratio select, static
ratio1  input      ratio select, static
cal     input      calibration divide by four, static
rst     input      synchronous reset, active high
mc      output     prescaler modulus control, high for divide by three
fdiv    output     divided clock to the PFD and the Johnson counter
vdd     supply
vss     supply
======  =========  =====================================================

Division ratios
---------------

=======  =======  ===  ===  ===  ===============
ratio1   ratio0   cal  M    S    N
=======  =======  ===  ===  ===  ===============
0        0        0    7    1    15
0        1        0    8    0    16
1        0        0    8    1    17
1        1        0    8    0    16
any      any      1    2    0    4
=======  =======  ===  ===  ===  ===============

Operation
---------

The ring state is q1 q2 q3 q4. With ratio 00 the first stage takes
not(q3 and q4), which skips state 0000 and counts seven. Otherwise it takes
not q4 and counts eight. In cal mode the first stage toggles on its own and the
other three follow it, so q3 toggles every clk cycle.

fdiv is q3 inverted and rises on the clk edge that enters state 0001. When S is
one, mc is the decode of state 0001, so it rises on that same clk edge and
makes the first clk cycle of every fdiv period a divide-by-three cycle. The
prescaler samples mc one VCO cycle after the clk edge, so the clk-to-mc delay
must stay below one VCO period at the top frequency of each corner.

Reset is synchronous because rst only forces q2 high in the second stage, so
clk must run while rst is high. The ring reaches state 0111 within four clk
cycles, with fdiv and mc low, and the first fdiv edge comes two clk cycles
after rst falls. In every mode the ring leaves any illegal state on its own.
After cal falls, one fdiv period is wrong before the count settles.

Results
-------

Figures are from the schematic, bench benches/swallow.sp. The divide ratio is
the count of VCO cycles between fdiv rising edges over seven periods after
reset, and every count was constant to within 0.001 at 5 GHz and at the top
frequency of each corner (8, 6.5 and 9 GHz). Delays are from clk rising to the
output rising at 5 GHz. Power is for ratio 01 at 5 GHz and leaves out the clk
gate charge, which is drawn from the prescaler supply.

=============================  ======  ======  ======
Figure                         tt      ss      ff
=============================  ======  ======  ======
clk to fdiv (ps)               36.7    49.8    27.7
clk to mc (ps)                 36.0    47.7    27.9
power (uW)                     2.70    2.40    3.13
wrong periods after cal falls  1       1       1
=============================  ======  ======  ======
