Whole-circuit runs that do not start settled
============================================

What failed
-----------

The trim codes measured in ``trim`` scatter by several percent between
neighbours (96.2, 94.0 and 94.8 kHz at codes 17, 18 and 19 at tt). In the slow
``osc`` run the first ramp A lasted 2.85 us where the settled half period is
4.0 us.

Cause
-----

The runs start from zero with the supplies ramping, and while VDDD ramps the
level shifters hold their power-down state, which pulls VG to ground and
undoes the ``.ic`` on VG. The reference then settles in about 13 us at the slow
corner, with VG overshooting to 1.17 V, and ``trim`` and ``ftemp`` measure the
first full period after that, before VG has settled.

Fix
---

Every whole-circuit run now starts as the part does at wake-up: the supplies
ramp with PD held high, PD falls at 200 ns, and the run goes on until the loop
has settled. No bench judges a period unless the period before it agrees
within 0.02%, and the measurement prints that spread (``settle_spread_pct``)
beside every frequency it reports. A record that cannot show it fails its
bench. The command benches run each code and temperature for 32 us plus a
little over three periods of the estimated period, ``osc`` and ``push`` run
60 us, and ``wake`` 120 us. The ``.ic`` on VG was removed, because the
supply ramp undid it.

With the reworked reference, a 60 us record held no settled period at 85 C:
``osc`` at ff, 1.4 V, 85 C (``make crossings``) and ``push`` at the fast corner
at 1.4 V (0.089 % between its last two periods, ``signoff sim``, fast) both
failed their settled proof. The reference settles with a damped swing of about
10 us after the VG preset lets go at 85 C. ``osc`` and ``push`` now record
90 us, and the command benches lengthen their settling time above 27 C.
``osc``, ``push`` and ``power`` have since taken the command benches' length
for their temperature, 87.4 us at 85 C (ci-time-limit.rst).
