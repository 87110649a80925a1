Step run read a small overshoot as a wrong correction
=====================================================

The loop bench's step run starts the whole transistor loop a quarter period ahead of its lock phase and judges,
after ten reference cycles, that the correction has the right sign. The check also asked that the error never
cross the lock phase. At tt, with rdeg at 4.8 kOhm, the error went from -25.4% to +0.10% of a period, so the loop
read as not locked although the held node moved the right way and the error shrank by a factor of 250 (loop bench
of the two-core CI run of revision 0ceb9f3, schematic). The loop peaks by 0.03 to 0.17 dB at tt, so a small
overshoot is its normal response.

The check now allows an overshoot up to the bench's lock band of 2% of a period, on either side, and still fails a
correction that drives the held node the wrong way or leaves a larger error than it started with
(``correction_right`` in ``benches/loop_bench.py``, Testbenches, Loop bench).
