Simulation cost
===============

Almost all of the sign-off's time goes into whole-circuit transients. Each one
wakes the clock from power-down, lets the reference loop settle and runs until
two successive periods agree within 0.02 %. The long command benches (``trim``,
``ftemp``, ``push``, ``wake`` and ``codestep``) run the sequencer in Icarus
through ngspice's ``d_cosim``. ``osc``, ``power`` and ``pd`` keep the
sequencer's gate netlist on kit cells, and ``osc`` runs its condition both ways
so that the rows ``cosim_frequency`` and ``cosim_duty`` hold the two within
0.05 % and 0.5 points.

Co-simulated sequencer
----------------------

The co-simulated top (``benches/cosim/mocwakeclock_cosim.spice``) keeps every
analog block and its level shifters and sense cells as transistors. At the
boundary each sensed line (CMP, SEL_S, DIS_AS) drives one kit inverter, whose
output enters an ``adc_bridge``, and every sequencer output leaves a
``dac_bridge`` into one ``sg13g2_buf_1``, which drives the level shifter or the
pin. The gate inputs of the gate netlist that the inverters do not model are
added as capacitors on the sensed lines (about 2.8 fF a pin).

The bridges' own delays are set from transistor runs, per corner, in
``python/mocwakeclock/spicerun.py``:

=======  ===============================  ========================================
Corner   Gate delay (seqcells), ns        CMP to SEL, less the boundary cells, ns
=======  ===============================  ========================================
tt       0.11                             0.71
slow     0.18                             1.39
fast     0.076                            0.38
=======  ===============================  ========================================

Hazards
-------

Every co-simulated transient is its own ngspice process, because Icarus runs
once a process. A run fails when its log says that the simulation was already
run, that the co-simulator's port counts mismatch, that a time step was too
small, or shows any other error line. Every such deck sets ``xtrtol=7``, so
that the XSPICE devices do not cut ``trtol`` to 1 for the whole circuit. A bench
of the boundary alone (``boundary``: bridge, buffer, level shifter, sense cell,
inverter, bridge) sends 965 edges at each of tt, slow and fast and counts the
edges that do not come back (row ``boundary_edges_lost``, 0 at each corner in
the sign-off run named below). Time reversals in the Icarus shim are counted
and printed by each run (doc/failures/cosim-time-reversal.rst).

Runs that end when settled
--------------------------

VG is preset at wake, so a run reaches the 0.02 % agreement 43 to 67 us after
PD falls, where it took over 60 us before. Every run is checked once a period
from 12 us plus three estimated periods, ends as soon as its last two periods
agree, and fails at a cap of 400 us. ``wake`` prints the time to 0.02 %
agreement beside the time to 0.5 %:

=======  ======================  =====================  ==================
Corner   Code                    Within 0.5 %, us       Agreement, us
=======  ======================  =====================  ==================
tt       0, 63                   29.84, 21.16           54.92, 45.26
slow     0, 63                   30.11, 22.92           51.10, 43.10
fast     0, 63                   18.38, 33.64           66.52, 54.11
=======  ======================  =====================  ==================

The trim searches step the code inside one run. A search that starts at the
estimate and finds the target within a quarter of a step of it stops there, so
most ftemp trims need one transient at 27 C. The temperature cannot change
inside a transient, so each of the other four temperatures of ``ftemp`` is a
run of its own. The hot corner at tt (tt, 85 C) was not run by ``wake``.

Profile before and after
------------------------

Before is the tree of the previous landing (transistor sequencer, 20 ns step
limit, fixed record lengths). After is this tree. Both were run with
``signoff sim`` on the same 8-core machine while the sign-off below ran beside
them, with eight to ten simulations at once, so their CPU figures share the
same contention. All netlists are schematics.

======================================  ============  ============  ============  ============  ============  ============
Figure                                  osc, before   osc, after    osc, after    wake, before  wake, after   wake, after
======================================  ============  ============  ============  ============  ============  ============
sequencer                               transistors   transistors   Icarus        transistors   Icarus        Icarus
code                                    32            32            32            31            0             63
record, us                              60            58.7          58.7          120           74.4          58.8
CPU, s                                  398           407           220           767 (a)       283           326
CPU a simulated us, s                   6.63          6.93          3.75          6.40 (a)      3.81          5.55
accepted time points                    11,856        12,656        10,944        24,334        11,326        12,405
rejected time points                    not printed   4,511         3,834         not printed   3,805         4,450
steps at the busiest judged event       744           738           684           745           685           686
VG peak over its final value            not printed   not printed   not printed   30.6 %        1.01 %        0.95 %
======================================  ============  ============  ============  ============  ============  ============

(a) The whole ``signoff sim`` process, which includes loading the netlist and
the measurement; the deck of that tree printed no CPU time of its own.

The runs are those at slow (ss, 1.4 V, 1.08 V, -20 C). Before: ``signoff sim
signoff/mocwakeclock.toml osc --corner slow`` and ``wake --corner slow`` on
the previous landing. After: the co-simulated ``osc`` and both ``wake`` runs
come from ``signoff run -j 8 signoff/mocwakeclock.toml`` of this tree on
2026-12-24 (with the transistor runs at a 40 ns step limit, since set back to
20 ns), and the transistor ``osc`` run from ``signoff sim ... osc --corner
slow`` after that change. Each event is counted from the run's own waveform
over the accepted time points within 50 ns of a clock edge.

The co-simulated sequencer takes about 330 PSP devices out of the run and cuts
the CPU time of a simulated microsecond by about 40 %. The steps of an event
hardly move (684 against 744), because the bursts come from the level shifters,
the sense cells and the comparator's recovery, which stay transistors, and the
boundary buffers add edges of their own. The VG preset and the settled stop
shorten every run, which is where most of the saving in the sign-off comes
from.

Sign-off total
--------------

The sign-off run named above made 89 whole-circuit transients and simulated
6,426 us in them for 427 CPU-minutes, 3.7 to 4.1 s a simulated microsecond on
average by bench. ``ftemp`` alone, at three corners and ten samples, took
65 runs and 288 CPU-minutes. The whole run took 62.7 minutes and 457
CPU-minutes on 8 cores.

=========  ====  =============  ============
Bench      Runs  Simulated, us  CPU, minutes
=========  ====  =============  ============
ftemp      65    4,218          288.4
trim       3     686            42.5
push       9     521            35.9
wake       6     457            28.8
osc        4     323            21.6
codestep   2     222            9.9
=========  ====  =============  ============

The aims of 1.5 s a simulated microsecond and 200 steps an event at slow are
missed by about 2.5 and 3.4 times, and the sign-off's CPU time by the same
margin. A machine with two cores would need about four hours. The plan's next
step is the level shifters: fewer shifter edges an event, and cheaper shifters
for the six trim lines that stay static in every run but ``codestep``.
