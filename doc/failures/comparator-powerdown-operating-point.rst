Operating point lost in power-down
==================================

What failed
-----------

At tt with VDDA = 1.4 V the operating point of the cmp testbench did not converge. ngspice fell back to a transient operating point, dropped the initial condition on the ramp capacitors and started them at 0.49 V, so no crossing took place.

Cause
-----

In power-down the tails, the preamplifier outputs and the load gate of the comparator were defined only by leakage. The capacitors, held only by an initial condition, added floating nodes.

Fix
---

Three minimum switches now clamp ``tail1`` and ``tail2`` to VSS and ``load_gate`` to VDDA in power-down, which sets the preamplifier outputs firmly to 0 V without a current path. The testbench ramps the capacitors through 10 kOhm from PWL sources instead of using ``.ic``. The operating point now converges at every corner and at 1.4 V and 1.6 V.
