Operating points at the cold slow crossing
==========================================

At ss_cold (ss devices, -40 C, 0.665 V, rfactor 1.2, cfactor 1.1) three block decks lose transients whose
operating point is solved before the first step. Each failed run ends with "Transient op failed, timestep
too small" at the initial timepoint, and its last node voltages are NaN on every node that is not tied to
a source, so the node that ngspice names is not the cause. The runs are in ``build/crossings/ss_cold``
(schematic, ``make crossings``).

.. list-table::
   :header-rows: 1

   * - Deck
     - Runs that fail
     - Node named by ngspice
     - What is lost
   * - buffer
     - the mismatch run with the second-stage pull-down raised by one sigma, after the nominal run and
       seven mismatch runs passed
     - en
     - the rest of the mismatch sweep and the root-sum-square shift, while the nominal duty cycles are
       printed (``duty_p_pct`` 50.31, ``duty_n_pct`` 50.27)
   * - prescaler
     - every run with mc high (divide by three)
     - clk
     - ``ratio_mc1`` at every frequency and ``fmax_ghz``, while divide by two and the mc window are
       printed (``mc_window_cycles`` 1.72)
   * - vtoi_ring
     - 6 of the band search and tuning transients
     - vref
     - every figure, since the deck prints none after a failed reading

The three decks have one thing in common. Each places the prescaler (in the buffer and vtoi_ring decks as
the load on the ring's divider tap) and solves its operating point with only four of the prescaler's
dynamic nodes held by ``.ic`` (``q1``, ``q2``, ``a1s`` and ``b2s``). The sampler, pfd and bias decks also
solve their operating points at ss_cold and pass. The ring deck and the blocks bench place the prescaler
too but start from ``uic``, and both pass, with every specification row met at ss_cold. The likely cause
is therefore the prescaler's other dynamic nodes, which float at the operating point and are least
defined at -40 C on ss devices, where leakage is smallest.

The prescaler deck's divide-by-three run at 2.5 GHz was repeated at ss_cold in two copies of the deck
(``build/crossings/diag``). With ``set ngdebug`` and the operating point solved, ngspice reports
"non-convergence, node clk is nan" from the first iterations and stops as before, so a Newton iteration of
the BSIM-CMG model returns NaN at the prescaler's clock input. Started from ``uic`` with the same ``.ic``,
the run divides by three (``ratio_mc1_2g5`` = 3).

The fix belongs in the decks, which should start these transients from ``uic`` with the prescaler's
floating nodes given by ``.ic``, as the blocks bench does. A keeper on the prescaler's dynamic nodes would
also define them, at a cost in speed that the block's owner has to weigh.
