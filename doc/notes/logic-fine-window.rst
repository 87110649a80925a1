Bands outside the fine window locking past a preset
===================================================

``cal_fail`` judged the kept band on its 24-cycle search count, whose phase error of up to one count at each end
is about 1% of the target, against a fine window of 6.5%. The loop closed and locked whatever the flag said. With
the tt blocks record, bands evenly spaced 4% apart and N = 16, the logic of revision 777b609 behaved as follows
(twin driving the model plant in Python, 8 count phases).

* Band 0 at +6.87% at vref locked at 0.221 V, past vlo at 0.227 V, with ``cal_fail`` clear at 3 of the 8 phases.
* Band 31 at −6.87% locked at 0.475 V, past vhi at 0.472 V, with ``cal_fail`` clear at 3 of the 8 phases.
* A ring whose band 0 reaches vlo 0.5% or 1.5% above the target locked at every phase, at 0.217 V and 0.198 V,
  and one whose band 31 reaches vhi 0.5% under the target locked at every phase, mostly with ``cal_fail`` set.

The fix judges the band on the trim's 144-cycle count at vref, against 0.92 of the trimmed half window's aim, and
holds ``lock`` low while the band's count is beyond that window (Calibration logic, Fine-window check). In the
logic bench (revision 520fa28), ``fine_window_ends`` sets ``cal_fail`` and never locks at all 8 phases of both
ends, and the four ``short_ring`` cases never read locked. The band 0 case at +6.87% now settles at 0.233 V,
inside vlo, because the new trim leaves a wider half window there. It is refused all the same, since its error
lies in the last 8% of the half window, where the logic cannot tell a lock point inside the presets from one
outside them.
