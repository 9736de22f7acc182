Sequencer delay chain too short when sized from Liberty
=======================================================

The sequencer moves SEL at once and moves PRE_A, PRE_B, DIS_AN and DIS_BN
after a chain of ``sg13g2_dlygate4sd3_1`` cells, so that the skew of the
level shifters can never let a precharge overlap the multiplexer swap. The
chain must give at least 15 ns at the slow corner.

What happened
-------------

The chain was first sized from the slow Liberty file
(``sg13g2_stdcell_slow_1p08V_125C.lib``), which gives 0.56 ns a cell, so 28
cells were expected to give 15.8 ns. The ``seqcells`` bench measured 12.6 ns
at the project's slow corner.

Cause
-----

The Liberty slow corner is characterised at 125 C, while the project's slow
corner is ss at 1.08 V and -20 C, where the cell is faster (0.45 ns). Note
also that the kit's longest delay cell gives well under a nanosecond, so a
15 ns delay always takes a long chain.

Fix
---

The chain was lengthened to 34 cells and sized from the transistor bench.
You should resize it the same way whenever the bound changes.

============  ==================  ================  ====================
Chain         Delay at slow (ns)  Delay at tt (ns)  VDDD current, tt (nA)
============  ==================  ================  ====================
28 cells      12.6                9.7               173
34 cells      15.2                11.8              196
============  ==================  ================  ====================

The chain is costly. It holds 272 of the sequencer's 720 transistors, it
draws about 4 nA a cell at a 10 us period (about two thirds of the
sequencer's VDDD current at tt), and each CMP edge that runs through it
costs a transient about 700 time points. Budget for this when you time a
whole-circuit run.

Replacement
-----------

The chain has since been removed. The sequencer now orders the switches
from two levels that the ``sense`` cell returns to VDDD after the level
shifters. SEL_S is the multiplexer select, and DIS_AS is high while mirror A
is steered onto CA. The chain was dropped because it rippled at every
half-period event, which cost the whole-circuit ``osc`` run at tt (schematic
netlists) about 1,200 time steps shorter than 0.1 ns at each event, and
because it drew most of the logic current.

At each comparator crossing SEL moves at once. The other switches wait for
the sensed levels as follows.

==========================  =========  ===================================  ======================
Crossing                    At once    After SEL_S has moved                After DIS_AS has moved
==========================  =========  ===================================  ======================
End of ramp A (CMP falls)   SEL falls  DIS_AN rises, DIS_BN and PRE_B fall  PRE_A rises
End of ramp B (CMP rises)   SEL rises  DIS_AN falls, DIS_BN rises,          PRE_B rises
                                       PRE_A falls
==========================  =========  ===================================  ======================

The release of a capacitor and the steering of its mirror onto it leave the
sequencer in one logic step, so at the switch gates they can land apart by
the skew between their two shifters, in either order. MB leaving CB is not
sensed, so CB's precharge can close while MB is still on CB. This lasts at
most as long as the DIS_BN shifter lags the DIS_AN shifter, the sense cell
and the PRE_B shifter together. MB then draws its 500 nA from VR1 for about a
nanosecond, which is 0.5 fC against the 2.5 pC of a ramp.

A CMP fall is counted only while SEL_S is high and a CMP rise only while
SEL_S is low, so chatter at a crossing is counted once. After wake, the
first CMP rise releases CA and steers MA onto it without being counted, and
CB stays precharged through the first ramp A. READY rises at the first
counted rise. The trim latch follows TRIM_IN in power-down, closes when PD
falls, and opens again only from the fall of SEL_S to the fall of DIS_AS at
each end of ramp A.

``make test-rtl`` checks this order on the RTL. The testbench models each
shifter as a delay of 2 to 8 ns and the sense cell as 1 ns, in two runs with
the skews swapped. It accepts a gap between release and steering, or an
overlap of MB with CB's precharge, only up to the bound that the modelled
delays give. The
``seqcells`` bench checks the order on the gate netlist at transistor level,
with kit cells in place of each shifter and its sense cell. It gave these
figures on the schematic netlist.

======  ===============================  =====================  ==========================  ============  ============
Corner  SEL edge to first switch (ns)    VDDD current (nA)      VDDD current in             ``order_ok``  ``ready_ok``
                                         over a 10 us period    power-down (nA)
======  ===============================  =====================  ==========================  ============  ============
tt      0.31                             43                     5.5                         1             1
slow    0.51                             33                     0.77                        1             1
fast    0.22                             350                    253                         1             1
======  ===============================  =====================  ==========================  ============  ============

At tt the sequencer now draws under a quarter of the 196 nA that it drew
with the 34-cell chain. At the fast corner (ff, 85 C) most of its current is
leakage, as the power-down figure shows.
