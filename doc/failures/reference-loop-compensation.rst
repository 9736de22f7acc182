Reference loop unstable after the amplifier was sized for offset
================================================================

What failed
-----------

With the loop amplifier's pair at 60 um2 a device, the load at five 4u/10u in
series and a 3.2u/10u second stage, a loop-gain run of the reference at tt
(schematic) gave 14 degrees of phase margin at 90 kHz, and a closed-loop
transient swung VG between 0.63 and 1.12 V without settling.

Cause
-----

The pair in weak inversion has more gm than the first cut's, which raised the
crossover. The larger load adds a pole at the mirror node, and the
strong-inversion second stage halved the gm that sets the second pole against
the 3 pF on VG.

Fix
---

The second stage is back in weak inversion (16u/4u) and the Miller capacitor
grew from 1.5 to 4.5 pF. The ``loop`` bench gives 54 to 61 degrees at tt, slow
and fast, each at 1.4 and 1.6 V. A P1:P3 pair larger than 55 um2 slows the P
path against the direct path through M3 and was tried at 224 um2, where the
margin fell to 34 degrees at tt and 5 degrees at fast.
