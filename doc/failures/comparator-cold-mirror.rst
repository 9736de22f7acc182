Comparator output mirror going cold
===================================

What failed
-----------

In the symmetric output stage the NMOS mirror gate (``mirror``) decayed from 0.67 V to 0.3 V while its side of the second stage was off. The mirror then had to recharge from near 0 V after the crossing.

Cause
-----

With diode loads and a fully switched pair, the off side carries no current, so the PMOS copy and the NMOS mirror behind it carry only leakage.

Fix
---

A half-unit bleed (``XNB1``, ``XNB2``, about 62 nA) sinks current from each diode load, so both copies and the mirror always conduct. The bleed is matched on both sides and adds no offset.
