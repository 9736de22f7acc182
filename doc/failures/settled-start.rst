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

Not done yet. The command benches need a longer run, measuring a period after
about 25 us, or a start in which the level shifters release VG only once
VDDD is up. ``osc`` measures its period after READY and is not affected.
