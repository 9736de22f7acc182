Comparator edge asymmetry at the slow corner
============================================

What failed
-----------

With a diode-loaded preamplifier feeding the output mirrors directly, the slow corner gave 38 ns on the falling edge of CMP and 187 ns on the rising edge, an equivalent offset of 2.4 mV.

Cause
-----

The output node had a gain near 45 because the short NMOS mirror (L = 1 um) has a high output conductance. The inverter on VDDD trips near 0.35 V at 1.08 V, far from the 0.77 V that the mirror diode holds, so a large input difference was needed to bring the output to the trip point.

Fix
---

A triode-loaded preamplifier (gain 8 to 11) was put ahead of the output stage and the mirror was lengthened to L = 2 um at W = 0.5 um. The systematic offset from a DC sweep is now 0.25 mV or less at every corner and both edges stay under 66 ns.
