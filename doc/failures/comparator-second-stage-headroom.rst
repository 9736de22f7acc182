Comparator second stage out of saturation at 1.4 V
==================================================

What failed
-----------

With short triode loads (L = 2 um) the preamplifier outputs sat only 0.09 V below VDDA. At ss, -20 C and 1.4 V the second-stage pair kept only 0.13 V across it, at the edge of saturation, and the preamplifier gain was low. The rising edge of CMP took 101 ns against 34 ns for the falling edge.

Cause
-----

The second-stage pair takes its gates from the preamplifier outputs. Its drains sit one PMOS Vsg below VDDA, so a common mode close to VDDA pushes it towards triode, where its gain falls and the output stage sees a large offset.

Fix
---

The loads were lengthened to L = 3.5 um, which gives a drop of about 0.2 V at every corner. The second-stage pair then keeps 0.22 V across it at ss, -20 C and 1.4 V, and the preamplifier gain is 8 to 11 across the corners.
