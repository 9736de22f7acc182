Whole-circuit transients stopping with NaN
==========================================

What failed
-----------

Whole-circuit runs stopped with ``Timestep too small ... trouble with node
"vr"`` at a comparator edge: in ``osc`` at tt at 6.03 us (the first CMP rise
after wake) with the default truncation tolerance, and at 8.49 us (the end of
the first ramp B) with ``trtol=1``. With ``set ngdebug`` ngspice reports NaN
node voltages at the failing time point, and the node that it names is only
the first in its matrix.

Cause
-----

The step before the failure was 6 to 20 ns long, while the comparator output
and the logic behind it were about to switch. The step control did not see the
edge coming, because with the default ``chgtol`` of 1e-14 C the truncation
error of every node holding less charge than that is ignored, and the
comparator's output nodes and the logic nodes hold a few femtocoulombs. The
step then spans the comparator's decision, Newton overshoots through the chain
of gain stages behind it, and the kit's PSP models, which have no voltage
limiting, return NaN. ngspice retries the step from the last iterate, which
the OSDI devices read, so every shorter retry starts from NaN and fails too.

The old fix (``trtol=1``, listed below) made steps shorter everywhere and
passed more often, but it did not address the cause, and it failed again once
the sequencer's delay chain was removed.

Fix
---

``benches/include/harness.sp`` sets ``chgtol=1e-16``, so the charge of the
comparator and logic nodes enters the truncation-error control and the step
shrinks as the comparator output starts to move. The default ``trtol`` is kept.
Every whole-circuit bench starts from zero with ``uic``, with supplies and
references ramped in 5 ns segments and PD edges in 0.25 ns segments, because a
long first step into a source edge fails the same way.

================================  =======================  ================
Options (osc at tt, 20 us)        Result                   CPU time
================================  =======================  ================
default                           NaN at 6.03 us           (stopped)
``trtol=1``                       NaN at 8.49 us           (stopped)
``trtol=1 reltol=1e-3``           NaN at 6.03 us           (stopped)
``chgtol=1e-16``                  ran through              77 s
``trtol=1 chgtol=1e-15``          ran through              85 s
``trtol=1 chgtol=1e-16``          ran through              117 s
================================  =======================  ================

These runs used the sequencer that orders its switches from the sensed switch
levels, on the schematic netlists.

Step limit
----------

``chgtol=1e-16`` was not enough everywhere. In the clean-clone sign-off run
of commit 6451102, ``trim`` at the fast corner stopped at code 24 at 32.04 us,
and ``ftemp`` at the fast corner stopped at code 25 at -20 C at 5.98 us. On the
reworked reference the ``osc`` deck at ff, -20 C, 1.6 V and code 25 (schematic
netlists) stopped at 31.40 us, while the comparator's output node rose from a
saturated preamplifier in steps that grew from 5 to 9 ns, and the next step
ran into the decision. ``rshunt=1e12`` stopped at the same point.

Steps are now limited to 10 ns in every deck that switches (``osc``, ``push``,
``wake``, ``power``, ``codestep`` and the command benches), so that a
comparator decision always spans several steps:

=============================================  ==========================  =========
Case (``osc`` deck, schematic netlists)        ``chgtol=1e-16``, 20 ns     10 ns
=============================================  ==========================  =========
ff, 27 C, 1.5 V, code 24                       ran, 214 s                  not run
ff, -20 C, 1.6 V, code 25                      NaN at 31.40 us             ran, 256 s
ff, -20 C, 1.6 V, code 32                      NaN at 14.27 us (crossing)  ran, 262 s
tt, code 32                                    ran, 159 s                  ran, 185 s
=============================================  ==========================  =========

``chgtol=1e-17`` also ran the two ff, -20 C cases through, at 314 s and 292 s.
The costs of the other settings tried are in whole-circuit-step-bursts.rst.
