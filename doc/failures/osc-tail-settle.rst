Unsettled tail of a co-simulated osc run
========================================

What failed
-----------

``osc`` at the crossing ss, 1.6 V, 85 C stopped on its co-simulated run
(``make crossings``, commit 3acc5b4). The run was shown settled at 68.6 us,
with 0.0005 % between two periods, and ran two periods on, as the bench does so
that both runs compare on tails that have settled further. Its last two
periods then differed by 0.0224 %, over the 0.02 % limit, and the bench failed
with "period not settled".

Cause
-----

The co-simulated run uses the default charge tolerance, and at this crossing
its successive periods scatter by 0.01 to 0.02 % (12.6092, 12.6105, 12.6115 and
12.6087 us). The transistor run of the same bench scatters by 0.002 to 0.005 %.
The bench judged the tail once, at a fixed end, so one unlucky pair failed it.

Fix
---

The tail is judged the way every other settled figure is: after the two extra
periods the run is checked once a period until its last two periods agree
within 0.02 %, up to the run's cap. The same crossing then gave 0.0045 %
between the two runs' frequencies (``make crossings``, commit 4891710).
A stand-in test puts one long period into the first tail and checks that the
run goes on.
