Comparator delay moving with VDDA
=================================

What failed
-----------

With the triode loads of the preamplifier gated at VSS, the rising edge of CMP moved by 8 ns at tt and 16 ns at ss, -20 C when VDDA went from 1.4 V to 1.6 V. The limit is 5 ns.

Cause
-----

A load gated at VSS sees Vsg = VDDA, so its resistance and the preamplifier gain (6.0 at 1.4 V, 3.7 at 1.6 V) follow the supply.

Fix
---

The load gates are now driven from ``load_gate``, a narrow, long diode-connected PMOS (``XPG``) fed by one NMOS unit, which sits about 1.1 V below VDDA. The drop across the loads no longer depends on VDDA, and the delay now changes by at most 3.4 ns over 1.4 to 1.6 V (fast corner, rising edge).
