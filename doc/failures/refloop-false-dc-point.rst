Reference loop with a zero state in DC analysis
===============================================

What failed
-----------

The ``loop`` bench found VG near 0 V and D3 near 1 V in its operating point at
tt and slow, so the loop gain read as that of a dead circuit. Nodesets did not
help reliably.

Cause
-----

With VG at ground, P3 leaks more than M3, D3 floats above V_R and the
amplifier holds VG low. That state is a real DC solution of the first design,
and a glitch on VG could have reached it in operation too.

Fix
---

A start-up detector in ``refloop`` pulls D3 to ground while VG is below
threshold (about 15 nA from BIASO against a 0.6u/10u NMOS on VG, tripping near
Vth + 0.09 V). The ``loop`` bench then reaches its operating point by a
transient from ramped supplies (``optran``), because Newton iteration from a
guess still found a false point with the amplifier 15 mV off balance.
