Transient stops at a logic edge with NaN in the PSP models
==========================================================

The ``seqcells`` bench simulates the synthesised sequencer, 76 kit cells and
720 transistors, with ngspice and the kit's PSP 103 models (OSDI).

What happened
-------------

With PULSE sources on the buffers that drive CMP and PD, the transient stopped
at a CMP edge with ``Timestep too small ... trouble with node "pd"``. The node
named is not the cause. With ``set ngdebug`` ngspice reports NaN node voltages
at that time point. At the slow corner the operating point itself ends in NaN,
gmin and source stepping fail, and so does the transient operating point.

Cause
-----

PSP 103 has no voltage limiting. After a quiet stretch the time step doubles
through the first part of an edge while the buffer input is still above its
threshold, and the step that crosses it gives a Newton iterate that overshoots
through several gain stages, until the model returns NaN. The OSDI load takes
its next guess from the last iterate, so every shorter retry starts from NaN
and fails too. Two ``sg13g2_buf_1`` cells in series already give NaN in the
plain Newton iteration of an operating point at the slow corner, before gmin
stepping recovers it.

None of these changed the outcome: trapezoidal integration, reltol 1e-3,
vntol, abstol, gmin, rshunt, cshunt, pivtol, pivrel, itl4, maxord, KLU, or
20 ns source edges.

Fix
---

Every source edge is written as a PWL cut into 0.25 ns segments. Each point is
a breakpoint, and ngspice restarts with a short step at each one, so no step
crosses a threshold in one go. The supplies ramp up in 5 ns segments from a
zero state (``uic``) with PD held high, so that no operating point is needed.
This matches the reset rule of the block, since the host holds PD high while
the supplies ramp.

The whole-circuit benches include the sequencer netlist, so you should expect
the same failure there at the comparator's output edges and in the operating
point at the slow corner.
