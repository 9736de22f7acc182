Level shifter leakage with VDDA high and VDDD low
=================================================

What failed
-----------

At ff, 85 C with VDDA = 1.6 V and VDDD = 1.08 V, each level shifter draws 2.1 nA from VDDA, so twelve of them draw about 25 nA against a budget of 10 nA. At the fast corner itself (VDDD = 1.32 V) the figure is 0.09 nA each.

Cause
-----

The VDDD-absent detector is a PMOS (``XPD``) with its gate on VDDD. At this supply crossing it has Vsg = 0.52 V, close to its threshold when hot, and conducts into ``XND``. Stacking two such devices did not help, because the upper device leaves the lower one with almost the full Vsg.

Fix
---

Not fixed yet. A detector shared by all the level shifters, or a diode drop in series with ``XPD``, would cut the current, but either needs a change of port list or fresh checks of the safe-state timing at ss, -20 C and 1.4 V.
