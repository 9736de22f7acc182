Comparator preamplifier with cross-coupled loads
================================================

What failed
-----------

A first preamplifier used diode loads with a cross-coupled PMOS pair in parallel (ratio 0.67) to raise its gain. Between crossings the idle side swung to VDDA, and the fall delay was 86 ns at tt and 113 ns at ff, 85 C.

Cause
-----

The idle side carries no pair current, so its cross-coupled device, driven hard by the low node of the active side, pulls it to the rail. Any bleed current is supplied by that device rather than by the diode, so the swing stays unbounded. Every load that is defined by a current has this limit: bounded swing forces the load to carry the whole signal current, which in weak inversion leaves a gain near one.

Fix
---

The cross-coupled pair was removed. The preamplifier now has triode PMOS loads, which behave as resistors and bound the swing without a bias current.
