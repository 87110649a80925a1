V-to-I start-up after the input copy grew
=========================================

With the V-to-I's input copy at 64, 256 and 708 fins and 160 nm gates, the ibias node carried enough gate
capacitance that the centre current took about 2.5 ns to settle from a ``uic`` start. Every bench that
counts the ring shortly after power-up then read it low, by 6.7% at ss and 8.3% at tt over 0.8 to 1.8 ns and
still by 2.5% at 1.5 ns (band 16, trim 16, held at vref, schematic, revision 0932e6f). The former input copy
of 2, 8 and 20 fins read 0.2% low in the same window.

The source degeneration of the input copy now sets its matching, so its gates went back to 40 nm (revision
5738844). That cut their capacitance by four and changed the one-sigma current spread at vlo at ff by under
0.1 point. The ring then reads 1.7% low at 0.8 ns and 0.2% low at 1.5 ns. The benches start their counts
1.5 ns after power-up (``OSCILLATOR_START`` in ``measure/runs.py``) or later (1.6 ns in the duty and reach
benches, 2 ns for the noise view's kicks). The sizing is in V-to-I converter (Input copy).
