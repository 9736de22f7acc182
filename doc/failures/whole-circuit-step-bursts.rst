Time-step bursts at every switching event
==========================================

What failed
-----------

A whole-circuit run costs about 2.7 s of CPU a simulated microsecond at tt
against the 1.5 s aimed at, and each half-period switching event takes about
680 time steps against 200 aimed at. The 24-cell delay chain, which was first
suspected, has been gone since the sequencer orders its switches from their
sensed levels, and the bursts stayed.

Cause
-----

The steps of one event were read from a run with every node saved (``osc``
deck at tt, 15 us, schematic netlists, commit c314734), by naming at each
accepted step the node that moved most. An event is a chain of about 50 node
transitions spread over 13 ns, in three round trips from the sequencer through
the level shifters and back through the ``sense`` cells:

=========  ===========================================================
Time       Transition
=========  ===========================================================
0 to 1 ns  CMP edge, sequencer flip-flops, ``SEL`` and ``CLK``
1 to 6 ns  ``SEL`` shifter (``SELH`` at 1.6 ns, ``SELB`` at 3.6 ns), ``SEL_S`` at 5.7 ns
6 to 10 ns ``PRE_A``, ``DIS_AN``, ``DIS_BN`` and their shifters, ``DIS_AS`` at 10.2 ns
10 to 13 ns ``PRE_B`` and its shifter
=========  ===========================================================

Each transition takes 10 to 20 steps of 2 to 40 ps. The count does not
shrink with slower edges, because the truncation error scales the steps with
the edge. Since the round trips are what keeps the switch controls from
overlapping whatever the shifter skew, they stay. The per-step cost is set by
the device count: about 14 ms a step for 700 PSP devices with seven internal
nodes each, 338 of them in the sequencer's 31 cells. KLU instead of the
default sparse solver was slower.

The tolerances cannot be loosened either. Every looser setting tried stopped
with NaN from the kit's PSP models (see whole-circuit-nan.rst):

==================================================  ==========================  =========  =========
Options (``osc`` at tt, 60 us)                      Result                      Steps      CPU
==================================================  ==========================  =========  =========
``chgtol=1e-16``, step limit 20 ns (as landed)      102.7884 kHz                11,519     159 s
``reltol=1e-3``                                     NaN at 10.53 us
``reltol=1e-3``, step limit 50 ns                   NaN at 7.62 us
``reltol=3e-4``                                     NaN at 29.15 us
``chgtol=1e-15``                                    NaN at 24.28 us
``trtol=20``                                        NaN at 19.34 us
``chgtol=1e-17 reltol=1e-3``                        NaN at 7.66 us
step limit 50 ns                                    102.7851 kHz                10,016     155 s
``chgtol=1e-17 reltol=3e-4``, step limit 50 ns      102.7824 kHz                9,892      150 s
``chgtol=1e-17``                                    102.7881 kHz                15,139     211 s
step limit 10 ns                                    102.7894 kHz                14,277     185 s
==================================================  ==========================  =========  =========

With the 10 ns step limit in place, the default ``chgtol`` of 1e-14 was tried
once more (``osc`` at tt, 60 us, mobcore extracted, on a machine about twice as
slow a step): 137 accepted steps a simulated microsecond against 234 with
1e-16, and a stop at 24.9 us with ``Timestep too small`` at node VR. The
setting stays at 1e-16.

Fix
---

None that meets the aim. The step limit is set to 10 ns, which costs 17% more
than the landed options but keeps every run going (whole-circuit-nan.rst). The
event cost stays at about 680 steps and the run cost at about 3.1 s a simulated
microsecond at tt. Each command bench now runs one ngspice at a time, because
the sign-off reserves one core for each bench run, which keeps the machine from
being oversubscribed but does not lower the CPU time.

The long benches now run the sequencer in Icarus co-simulation, which takes
its 31 cells out of the run. An event still takes 640 to 690 steps (``osc`` at
tt, slow and fast in co-simulation, ``signoff sim``), against 650 to 740 with
the transistor sequencer, because the level shifters, the sense cells, the
comparator's recovery and the boundary buffers make the bursts. The step limit
is 40 ns in co-simulation and 20 ns with the transistor sequencer
(transistor-step-limit.rst). A co-simulated run costs 2.7 to 5.6 s of CPU a
simulated microsecond, with eight to ten simulations at once on 8 cores
(doc/simulation-cost.rst).

With the sequencer's cells out of the co-simulated runs, the looser settings
of the table above were tried again on them. The runs were ``ngspice -b`` on
a copy of the co-simulated deck that ``signoff sim`` wrote for ``wake`` at
slow, changed to code 32 with PD falling at 0.2 us and run for 45 us from
zero, five to seven at once on 8 cores (not committed):

==============================================  ===============  =========  ============  ===========
Options (co-simulated, slow, code 32, 45 us)    Frequency        CPU, s/us  Accepted       Event steps
==============================================  ===============  =========  ============  ===========
``chgtol=1e-16``, 40 ns (the tree's setting)    reference        2.43       8,009         602 to 683
``chgtol=1e-15``                                +0.001 %         1.85       5,359         371 to 420
``chgtol=1e-14`` (the default)                  +0.023 %         1.13       3,288         188 to 228
``reltol=3e-4``                                 -0.003 %         1.99       5,821         411 to 467
``reltol=1e-3``                                 +0.024 %         1.26       3,934         248 to 289
``chgtol=1e-14``, 100 ns                        +0.008 %         0.87       2,737         186 to 228
``chgtol=1e-14``, trapezoidal                   -0.039 %         0.73       2,677         130 to 161
==============================================  ===============  =========  ============  ===========

At 100 ns and 200 ns the same settings stopped in start-up at tt and fast
(code 0, 2.1 to 6.2 us), and the trapezoidal run's last two periods were
still 0.065 % apart at 45 us. The default charge tolerance was taken, first
at 40 ns and then at 20 ns, after it stopped runs where the reference's
preset ends (cosim-preset-nan.rst). ``osc`` holds the co-simulated run to the
transistor one within 0.05 % (row ``cosim_frequency``).
