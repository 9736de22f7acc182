Level shifter leakage with VDDA high and VDDD low
=================================================

What failed
-----------

At ff, 85 C with VDDA = 1.6 V and VDDD = 1.08 V, each level shifter draws 2.1 nA from VDDA, so twelve of them draw about 25 nA against a budget of 10 nA. At the fast corner itself (VDDD = 1.32 V) the figure is 0.09 nA each.

Cause
-----

The VDDD-absent detector is a PMOS (``XPD``) with its gate on VDDD. At this supply crossing it has Vsg = 0.52 V, close to its threshold when hot, and conducts into ``XND``. Stacking two such devices did not help, because the upper device leaves the lower one with almost the full Vsg.

Fix
---

One detector (``cells/vdddabsent.spice``) now drives the ``DET`` input of all
twelve shifters, which keep only the pull-down ``XN3`` that DET turns on. The
six trim lines, which change only at a half-period boundary, moved to a
latch-only shifter (``cells/lshiftstatic.spice``, seven transistors against
eleven), whose latch nodes drive the trim switches directly.

Runs after the change (``signoff sim``, schematic):

- ``pd`` at fast: 2.68 nA from VDDA with VDDD at 1.08 V (24.7 nA before),
  0.72 nA with VDDD at 1.32 V and 0.66 nA with VDDD absent. The row
  ``powerdown_vddd_low`` holds the first at most 5 nA.
- ``lshift`` at tt, slow and fast: both shifters rest at VDDA 1 us after
  VDDD is removed, from either state (rows ``shifter_safe_state`` and
  ``trim_shifter_safe_state``). The latch-only shifter, loaded with the two
  4 um switch gates of trim bit 5, switches in 6.1 to 12.2 ns, against 2.5 to
  3.8 ns for the full one. The detector itself draws 0.02 nA at fast with VDDD
  up.
