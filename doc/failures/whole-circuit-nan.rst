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

Still open
----------

``chgtol=1e-16`` is not enough everywhere. In the clean-clone sign-off run,
``trim`` at the fast corner stopped at code 24 at 32.04 us, and ``ftemp`` at
the fast corner stopped at code 25 at -20 C at 5.98 us. The ``trim`` case was
rerun with every node saved, and the ``ftemp`` case was not examined. In the
``trim`` case the comparator's output node moved 0.15 V a step,
accelerating, while the steps grew from 7 to 11 ns, and the next step ran into
the decision. The same deck ran through with ``chgtol=1e-17`` and with
``trtol=3`` added, each taking about 28% longer than the stopped run under the
same machine load, and stopped again with ``itl4=4``. Neither setting has been run over the whole sign-off yet, so the
rows of the stopped runs stand in ``signoff/pending``.
