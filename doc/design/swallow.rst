Swallow counter
===============

The swallow counter divides the prescaler's output ``clk`` by the program count M and tells the prescaler,
through ``mc``, which ``clk`` cycles to stretch to three VCO cycles. The total division is N = 2M + S.
Because S is never more than one, the swallow counter reduces to the decode of one state of the program
counter. The block contains a single four-stage twisted-ring counter of TSPC flops, 66 transistors in
``rvt`` at minimum length.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - prescaler output, up to 4.5 GHz
   * - ratio0, ratio1
     - input
     - ratio select, static
   * - cal
     - input
     - calibration divide by four, static
   * - rst
     - input
     - synchronous reset, active high
   * - mc
     - output
     - prescaler modulus control, high for divide by three
   * - fdiv
     - output
     - divided clock to the PFD and the Johnson counter
   * - vdd, vss
     - supply
     -

Division ratios
---------------

.. list-table::
   :header-rows: 1

   * - ratio1
     - ratio0
     - cal
     - M
     - S
     - N
   * - 0
     - 0
     - 0
     - 7
     - 1
     - 15
   * - 0
     - 1
     - 0
     - 8
     - 0
     - 16
   * - 1
     - 0
     - 0
     - 8
     - 1
     - 17
   * - 1
     - 1
     - 0
     - 8
     - 0
     - 16
   * - any
     - any
     - 1
     - 2
     - 0
     - 4

Operation
---------

The ring state is q1 q2 q3 q4, and each stage copies the one before it on the rising ``clk`` edge. Every
stage inverts, so the stage outputs carry q1 and q3 and the complements of q2 and q4. With ratio 00 the
first stage takes not (q3 and q4), which skips state 0000 and counts seven. With any other ratio it takes
not (q4 and (q3 or not q2)). On the legal cycle this is not q4, which counts eight, and the extra term
breaks the illegal cycle of eight that a plain twisted ring keeps. In every mode the ring leaves any
illegal state on its own.

``fdiv`` is q3 inverted and rises on the ``clk`` edge that enters state 0001. When S is one (``ratio0`` and
``cal`` low), ``mc`` is the decode of state 0001, so it rises on that same edge and makes the first ``clk``
cycle of every ``fdiv`` period a divide-by-three cycle. The clk-to-mc delay must stay below one VCO period
at the top frequency of each corner, which leaves ``mc`` well inside the prescaler's window (TSPC 2/3
prescaler, Modulus control timing).

Reset and calibration mode
--------------------------

Reset is synchronous, because ``rst`` only forces q2 high in the second stage, so ``clk`` must run while
``rst`` is high. The ring reaches state 0111 within four ``clk`` cycles, with ``fdiv`` and ``mc`` low, and
the first ``fdiv`` edge comes two ``clk`` cycles after ``rst`` falls.

In calibration mode the first stage toggles on its own and the other three follow it, so q3 toggles every
``clk`` cycle and N is 4. The ring term of the first stage is gated by ``calb``, an inverter on ``cal``, so
the first ``fdiv`` period after reset is already four VCO cycles (note "Calibration count after reset").
After ``cal`` falls, one ``fdiv`` period is wrong before the count settles.

Testbench
---------

``decks/swallow.sp`` drives the VCO clock at 5 GHz or at the corner's top frequency (8, 6.5 and 9 GHz at
tt, ss and ff) and the static controls through bench inverters, and loads ``fdiv`` with a 4:4 inverter and
1 fF for the PFD and Johnson inputs. The VCO clock reaches the counter through the product's prescaler
(``spice/prescaler.sp``), which also loads ``mc``. Every transient starts from ``uic``, because the operating
point of the dynamic flops does not converge.

The divide ratio is the count of VCO cycles between ``fdiv`` rising edges over seven periods after reset.
Delays run from ``clk`` rising to the output rising at the fifth ``fdiv`` edge. The power is the block's
own supply for ratio 01 at 5 GHz and leaves out the ``clk`` gate charge, which is drawn from the
prescaler's supply. A cal pulse without reset gives the periods needed to settle on entering and leaving
calibration mode.

Results
-------

Every ratio (N = 15, 16, 17 and 4) is exact to within 0.004 of a VCO period at 5 GHz and at the top frequency
of each corner, and every count was constant over the seven periods.

.. list-table:: ``make deck DECK=swallow`` at 5 GHz, revision 9fb64d5, schematic, through the product's prescaler
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - clk to fdiv (ps)
     - 39.6
     - 53.9
     - 29.6
   * - clk to mc (ps)
     - 48.2
     - 64.3
     - 36.8
   * - Power (µW)
     - 3.67
     - 3.29
     - 4.20
   * - Wrong periods after cal falls
     - 1
     - 1
     - 1

At the crossings (``make crossings``, revision 108bc84, through the product's prescaler) the deck met its rules with a top frequency of 6.5,
6.5, 9 and 6.5 GHz at ss_cold, ff_hot_low, ff_slow_passives and ss_fast_passives (verification report,
Crossings).
