Loop amplifier nulling resistor
===============================

What failed
-----------

The rppd nulling resistor in series with the Miller capacitor filled the
whole-circuit log with OSDI warnings (``V(i1,c) voltage is greater than
specified by vmax``) and slowed the run.

Cause
-----

The resistor's substrate terminal sat at VSS while its body moved with the
amplifier's first-stage output, outside the range that its model expects.

Fix
---

The resistor was removed. The second pole is set by the 3 pF of gate load on VG
and the right-half-plane zero of the Miller capacitor lies well above the
crossover, so the ``loop`` bench still gives 59 to 71 degrees of phase margin at
fast, tt and slow.
