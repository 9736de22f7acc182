Oscillator stuck after a missed first crossing
==============================================

What failed
-----------

In the first whole-circuit run at tt, VA ramped from 1.35 V to below 0.8 V and
CMP never moved. The sequencer waited for a falling CMP edge that never came.

Cause
-----

Ramp A started as soon as PD fell. The comparator is biased from the reference,
which was still starting, so it was not powered when VA crossed VR2, and it
never saw VA above VR2.

Fix
---

The sequencer holds CA precharged, with MA steered to DUMP, until the first
rising CMP edge after wake (flop ``started``). VA then sits at V_r1 until the
comparator can report it, and ramp A starts from there.
