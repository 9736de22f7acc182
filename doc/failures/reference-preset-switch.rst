Reference preset stuck at the slow corner
=========================================

What failed
-----------

In the ``refwake`` bench at ss, -20 C, 1.4 V the preset never ended. VG stayed
near 0.75 V with PRESET high, and I_A settled at 144 nA against 609 nA.

Cause
-----

The switch that fed the preset current into VG was a PMOS between the current
source and VG. With VG near 0.75 V, its source sat far below VDDA, and body
effect left it off at 1.4 V. The amplifier's X1 was tied to its preset level
through an NMOS in mid-supply, which was nearly off too, so the second stage
held VG down against the preset current.

Fix
---

Every preset switch sits at a rail: the PMOS switches between VDDA and their
current sources, the NMOS switches between their devices and ground. X1 is
preset by a copy of the output stage that is diode-connected on X1 itself, with
its switches at the rails. ``refwake`` then settles at every corner.
