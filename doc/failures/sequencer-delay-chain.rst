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
