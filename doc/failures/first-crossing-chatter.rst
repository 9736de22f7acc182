Comparator chatter counted as an extra period
=============================================

What failed
-----------

In ``osc`` at tt, with the sequencer that orders its switches from the sensed
switch levels, CMP fell, rose and fell again within 1 ns at the end of the
first ramp A (6.605 us). The sequencer counted all three edges, so it ended
ramp A, started it again and ended it again, and READY rose on the glitch
instead of after a full period.

Cause
-----

At the first crossing after wake the reference is still settling, and the
comparator's output moved slowly through the threshold of its VDDD inverter.
The multiplexer swap, which reverses the comparator's inputs and acts as its
hysteresis, reaches the analog side only after the level shifter, a few
nanoseconds after the first edge. Edges in that gap were counted as real ones.

Fix
---

``rtl/sequencer.sv`` counts a falling CMP edge only while SEL_S shows the
multiplexer on ramp A, and a rising edge only while it shows ramp B, and READY
is set only by a counted rising edge. Edges that come before the swap has
reached the analog side are ignored. ``tests/seq/sequencer_tb.sv`` holds a
fall, rise and fall 0.3 ns apart at the end of a ramp A, and a rise, fall and
rise at the end of a ramp B.
