Duty cycle under ring drive
===========================

The buffer was first sized on a deck that drove it from an ideal 40 ps ramp through 300 Ohm. The ring's own
node is slower and asymmetric. At ss on band 29 its rising edge takes 36.0 ps and its falling edge 27.9 ps
from 20 to 80%, and its duty at mid-supply is 49.5%. Once ``decks/buffer.sp`` drove the buffer from the
ring, the 2:2 input stage gave the figures below at ss. A one-sigma threshold offset of a single input device
moved the duty by 0.69% to 0.87%. With ``clk_p`` at 48.2% and a spread of 1.14% from the first two stages
alone, about 14% of seeds would fall under 47%.

The input stage was raised to 6:9 fins and the second stage to 10:8 fins. The larger input stage halves the
duty shift of each of its devices, and the second stage follows it so that its own shift stays under 0.1%.
The 6:9 ratio puts the trip point below mid-supply, where the slow rising edge of the ring is crossed early
enough to bring the duty at ss to 50%. The same ratio leaves tt and ff within 0.3% of 50%.

.. list-table:: Ring-driven ``decks/buffer.sp`` of revision 805b448 at ss, schematic before junction areas
   :header-rows: 1

   * - Figure
     - 2:2 and 5:4
     - 6:9 and 10:8
   * - ``duty_p_pct``
     - 48.23
     - 50.00
   * - ``duty_n_pct``
     - 51.58
     - 49.84
   * - Largest first-stage shift (%)
     - 0.87
     - 0.37
   * - Largest second-stage shift (%)
     - 0.21
     - 0.09
   * - ``shift_rss_p_pct``
     - 1.14
     - 0.53
   * - ``shift_rss_n_pct``
     - 1.14
     - 0.53
   * - ``rise_ps``
     - 18.1
     - 18.1
   * - ``power_mw``
     - 0.122
     - 0.123

At tt the old sizing gave 48.71% and 51.49%, and at ff 49.13% and 51.16%.

The ring's two tap inverters equal the buffer's input, so they were raised to 6:9 fins as well. With both at
6:9 the duty at ss moved by less than 0.01% and the frequency by 0.2% (a deck built from the buffer deck
with that ring, schematic). The sizing is in ``spice/buffer.sp`` and Output buffer (Input stage), and the
duty under mismatch is judged by the duty bench (``benches/duty_bench.py``).
