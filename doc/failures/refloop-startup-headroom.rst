Reference start-up clamp out of headroom
========================================

What failed
-----------

The first start-up branch held VG above one M1-stack VGS through a replica: a
PMOS source into two stacked NMOS diodes and an NMOS follower onto VG. At ss,
-20 C and 1.4 V the reference stayed near VG = 0.64 V for more than 60 us after
power-down was released, with I_A at 9 nA.

Cause
-----

Two stacked VGS and the source's drop need more than 1.4 V, so the replica
current collapsed. The loop amplifier was biased from the loop itself, so it
had almost no current to lift VG either.

Fix
---

The amplifier now takes its bias from eight long NMOS in series with their
gates on PDB, which does not depend on the loop. D3 is held at ground in
power-down, so the amplifier drives VG up at wake. The replica was removed.
The loop settled in about 15 us at ss, -20 C, 1.4 V in a reference-only run.
