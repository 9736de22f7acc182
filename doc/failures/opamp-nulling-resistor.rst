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

The resistor was removed. The compensation is a 4.5 pF MIM Miller capacitor
alone, with the second stage (16u/4u) in weak inversion, so that its gm sets
the second pole against the 3 pF of gate load on VG and the right-half-plane
zero of the capacitor lies well above the crossover. The ``loop`` bench gives
the following (schematic, each at 1.4 and 1.6 V).

======  ================  ================  ==============
Corner  Margin at 1.4 V   Margin at 1.6 V   Crossover
======  ================  ================  ==============
tt      64.3 deg          58.2 deg          27 to 40 kHz
slow    67.1 deg          61.2 deg          25 to 39 kHz
fast    60.6 deg          54.0 deg          27 to 38 kHz
======  ================  ================  ==============

The fast run is at ff, 85 C, where every mobility-referenced bias is weakest.
doc/failures/reference-loop-compensation.rst has the sizing that led there.
