VG overshoot at wake from a late cascode bias
=============================================

What failed
-----------

The first cascoded reference fed its cascode replica from BIASP. In a
reference-only wake run at tt, VC stayed near 0 V until VG had passed 0.9 V,
VG peaked at 1.21 V against 0.85 V settled (42 %), and I_A peaked at 2.6 uA.

Cause
-----

BIASP follows I1, which is near zero while VG is below threshold, so the
cascodes blocked M1 and the loop saw no current from the P path. The amplifier
kept raising VG until VC caught up. VC also carries about 2.2 pF of splitter
and replica gates.

Fix
---

A preset runs from PD release until VG nears its operating level: a current
from the amplifier's bias charges VG, a second one charges VC into an extra
replica leg of the same density, a sink pulls D1 down from VDDA, and X1 is held
where the second stage is balanced. The replica now takes its current from the
P cascode bias VBP, which comes up with VG. ``refwake`` gives 0.9 to 8.7 % of
overshoot and I_A within 0.25 % after 26 to 36 us at tt, slow and fast.
