Step limit of the transistor sequencer
======================================

What failed
-----------

With a 40 ns step limit in every whole-circuit run, the transistor-sequencer
runs at tt stopped at 7.63 us with ``Timestep too small ... trouble with node
"vr"``: the first half of ``osc`` and the ``power`` deck, both in the
sign-off of this tree on 2026-12-24. The co-simulated runs at 40 ns, 82 of them
over three corners and ten samples, all ran to their settled end, and so did
the transistor ``osc`` runs at slow and fast.

Cause
-----

The limit had been raised from 20 ns after co-simulated ``osc`` runs at slow
and fast showed 11 % and 16 % less CPU and a period change of at most
0.004 %. The transistor sequencer was not run at tt with it. Its logic cells
switch inside the comparator's decision, and a long step there takes Newton
into the region where the kit's PSP models return NaN (whole-circuit-nan.rst).

Fix
---

The step limit follows the top (``STEP_LIMIT`` in
``python/mocwakeclock/spicerun.py``): 20 ns with the transistor sequencer, as
in the landed runs, and 40 ns in co-simulation. ``power`` is back at 20 ns.
With that, ``osc`` ran at tt, slow and fast and ``power`` at tt (``signoff
sim``), and ``cosim_frequency`` reads 0.0068, 0.0029 and 0.0113 %.

The co-simulated runs later moved to the default charge tolerance, which
needs the 20 ns limit as well (cosim-preset-nan.rst), so both tops now run
at 20 ns.
