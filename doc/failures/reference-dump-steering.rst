Idle mirror leaves saturation at code 0
=======================================

What failed
-----------

In ``refdc`` at code 0 and 1.5 or 1.6 V (and at 1.4 V at fast), the mirror that
is steered to DUMP pulls its drain DB down to about 0.31 V. The MB stack and its
cascode leave saturation by up to 150 mV, and ``refdc.headroom_min_mv`` is
negative at every corner (-151 mV at tt, schematic). The first-cut cells show
the same drop (DB at 0.27 V at tt, 1.5 V).

Cause
-----

The steering switch XSBD in rampsw is a 1u/0.45u PMOS with its gate at ground.
At code 0 the DUMP clamp carries its least current and DUMP sits near 0.89 V at
tt and 0.77 V at fast. With its body at VDDA the switch is then in weak
inversion, and its threshold rises with VDDA. At ff, 85 C, 1.6 V it passes 91 nA
against the idle mirror's 330 nA (3 I1 and the four fixed trim units), so the
mirror's drain falls until the two currents agree. The twin XSAD on DA has the
same fault.

Fix
---

XSAD and XSBD are 8u/0.45u. The DUMP level and the clamp are unchanged. You
can expect the following from ``refdc`` at each corner (schematic), where DB
is the idle mirror's drain at code 0.

======  =========  ==============  ============  ====================
Corner  DUMP (V)   DB at 1.4 V     DB at 1.6 V   Headroom, all points
======  =========  ==============  ============  ====================
tt      0.886      0.879 V         0.869 V       53.1 mV
slow    0.985      0.980 V         0.975 V       55.2 mV
fast    0.765      0.755 V         0.728 V       48.8 mV
======  =========  ==============  ============  ====================

The least headroom is now set by the P1 and P3 cascodes, not by the B side.
At 6u the switch drops 76 mV at ff, 85 C, 1.6 V (DB at 0.69 V, in a copy of
``refdc`` at fast), which still holds the mirror but makes the idle drain move
more with supply.

The wider switches add about 4 fF each to DA and DB (drain junction and gate
overlap from the model's zero-bias figures) and about 15 fF of gate load on
DIS_A and DIS_B. Because the switch stays in weak inversion, it carries almost
no channel charge to release at the steering edge. At code 63 the idle drain
now sits 3 to 4 mV below DUMP at tt (20 to 28 mV with the 1u switch, in a copy
of ``refdc`` at tt), and at code 0 it no longer collapses, so the charge shared
when the mirror is steered back onto its capacitor is smaller at code 0 and
moves far less with VDDA. The whole-circuit benches were not rerun with this
change.

The trim switches to DUMP for bits 5 and 4 had the same fault at fast and were
widened in trimsw.
