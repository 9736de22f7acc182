Active power gave no value in the sign-off
==========================================

What failed
-----------

In the clean-clone ``.ci/run`` of commit 7e9bf61, the row ``active_power``
gave no value at tt: the measures ``tstop``, ``ia``, ``id``, ``vdda`` and
``vddd`` of ``benches/power.sp`` found nothing, so the configuration failed.

Cause
-----

The deck ran 40 us and averaged the supply currents between the fourth and
fifth rising edge of CMP, a window chosen when the loop settled at about
17 us. With the reworked reference and its VG preset, the circuit settles
about 25 us after PD falls (``wake`` at tt, 24.8 us), so the fifth CMP rise
no longer fell inside the record. The window was also taken without any
proof that the periods in it had settled.

Fix
---

``power.sp`` records 90 us, as ``osc`` does, and writes the supply voltages
and currents. ``mocwakeclock.measure power`` takes the last two full CLK
periods, fails unless they agree within 0.02 %, and integrates v(t) i(t) of
each supply over them. ``tests/test_measure.py`` covers constant and pulsed
currents, a start-up before the judged periods, unsettled and short records,
and a missing column. ``power`` at tt (``signoff sim``, mobcore extracted):
7.30 uW, 7.17 uW analog and 0.13 uW logic, periods within 0.0024 %; the same
7.30 uW in the clean-clone sign-off of commit 7dea80a. The deck now ends its
record where the harness's node TEND crosses zero, 66.7 us at tt
(ci-time-limit.rst): 7.301 uW, periods within 0.0020 % (``signoff sim``,
tt, mobcore extracted).
