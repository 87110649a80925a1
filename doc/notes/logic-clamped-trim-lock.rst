Lock held off by a clamped trim
===============================

The first form of the fine-window fix held ``lock`` low whenever ``cal_fail`` was set. At the crossing
ss_fast_passives (ss devices, 125 C, 0.665 V, rfactor 0.8, cfactor 0.9) the lock-side half window is short, and
the gain trim ends at 31 for N = 15 and 17. ``cal_fail`` was then set for the clamp alone, and the loop model never
read locked at those ratios (lock_us 6.4, the model's limit, ``make crossings`` at revision 78196c5, model on
schematic measurements). The band was inside its fine window and the loop itself locked, at 12.97 and 15.24 MHz.

The fix keeps a separate flop for the band's own check in ``rtl/sigwren_logic.sv`` and its twin. ``lock`` is held
low only while the band's 144-cycle count at vref lies beyond the fine window, which is the case that a ring
short of its range produces, and a clamped trim still sets ``cal_fail`` (Calibration logic, Lock and loss of lock).
On the blocks record of that crossing, kept as ``tests/cases/blocks_ss_fast_passives.json``, the model now locks
at every ratio within 1.79 µs, with ``cal_fail`` set at N = 15 and 17 (model tests).
