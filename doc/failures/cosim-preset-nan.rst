NaN where the reference's preset ends, at the default charge tolerance
======================================================================

What failed
-----------

With the co-simulated runs at ngspice's default charge tolerance (1e-14 C)
and a 40 ns step limit, 7 of the 13 ``ftemp`` benches of a clean-clone
sign-off (commit 81686a8: three corners and ten mismatch samples) each had a
run stop with ``Timestep too small ... cause unrecorded`` 1.6 to 2.6 us after
PD falls, at -20, 0, 27 and 55 C. Every ``trim``, ``push``, ``wake``,
``codestep`` and ``osc`` run of that sign-off went through.

Cause
-----

The stop was reproduced at tt, 0 C, code 28 (deck written from the
co-simulated ``ftemp`` deck, every node saved, ``ngspice -b``). Over the last
dozen steps the reference's ``PRESET`` rises 35 to 55 mV a step through the
threshold of its inverter, in steps of 37 to 40 ns, and the step that flips
``PRESETB`` ends in NaN. The charge of the inverter's output node lies below
1e-14 C, so the truncation error no longer sees it, the step stays at the
limit, and Newton overshoots through the inverter into the region where the
kit's PSP models return NaN (psp-newton-nan.rst). With 1e-16 C, as before,
the step shortens there.

An ``option chgtol`` sent to the paused transient after start-up does not
reach the running analysis (same steps as without it), so the tolerance
cannot be loosened once the preset is over.

Fix
---

The co-simulated runs keep the default charge tolerance and take the 20 ns
step limit of the transistor runs (``STEP_LIMIT`` and ``CHARGE_TOLERANCE`` in
``python/mocwakeclock/spicerun.py``). Over the first 10 us, at code 28, at
tt, slow and fast at -20, 0, 55 and 85 C and at each of the ten samples at
0 C, three of 22 runs stopped at 40 ns and none at 20 ns. The
``boundary`` bench runs at the same settings. The tt, 0 C case costs 1.16 s a
simulated microsecond at 20 ns against 2.19 s at 1e-16 C and 40 ns (30 us,
same machine, three or four runs at once), and its period moves by 0.006 %.
