Whole-circuit transients stopping with NaN
==========================================

What failed
-----------

Whole-circuit runs stopped with ``Timestep too small ... trouble with node
"vr"`` at random points: in the supply ramp, at 6 us near the first comparator
edge, or at 27 us. The operating point also failed at every corner, and the
transient operating point stopped the same way.

Cause
-----

The same PSP behaviour as in ``psp-newton-nan.rst``. A long step into a
comparator or logic edge makes Newton overshoot and the models return NaN, and
the node that ngspice names is only the first in its matrix.

Fix
---

Every whole-circuit bench starts from zero with ``uic``, with supplies and
references ramped in 5 ns segments and PD edges in 0.25 ns segments
(``benches/include/harness.sp``). Time steps are limited to 20 ns and the
truncation tolerance is set to 1. With these settings the 40 us ``osc`` run
passed at tt, slow and fast, at 4 to 5 minutes each, about twice the time of
the default settings, which had failed at two of three tries.
