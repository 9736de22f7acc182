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

The co-simulated runs take ngspice's default charge tolerance (1e-14 C) where
the transistor runs keep 1e-16 C, and both keep a 20 ns step limit
(``CHARGE_TOLERANCE`` and ``STEP_LIMIT`` in ``python/mocwakeclock/spicerun.py``,
doc/failures/cosim-preset-nan.rst). The bridges' own delays are set from
transistor runs, per corner, in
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

VG is preset at wake, so a run reaches the 0.02 % agreement 43 to 55 us after
PD falls, where it took over 60 us before. Every run is checked once a period
from 12 us plus three estimated periods, ends as soon as its last two periods
agree, and fails at a cap of 400 us. ``wake`` prints the time to 0.02 %
agreement beside the time to 0.5 %, and at the typical corner it also runs
code 0 at 85 C:

===========  ======  =====================  ==================
Corner       Code    Within 0.5 %, us       Agreement, us
===========  ======  =====================  ==================
tt           0, 63   29.84, 21.16           54.92, 45.26
tt, 85 C     0       37.19                  53.34
slow         0, 63   30.11, 22.91           51.10, 43.09
fast         0, 63   18.39, 33.65           50.48, 54.12
===========  ======  =====================  ==================

These are the runs of the sign-off named below. The latest agreement, 55 us,
lies well after the first check (12 us plus three periods, 36 to 48 us) and
far inside the cap.

The trim searches step the code inside one run. A search that starts at the
estimate and finds the target within a quarter of a step of it stops there, so
most ftemp trims need one transient at 27 C. The temperature cannot change
inside a transient, so each of the other four temperatures of ``ftemp`` is a
run of its own.

What was tried
--------------

Each attempt was measured on ``wake`` or ``osc`` at slow and then in a
clean-clone sign-off.

1. The sequencer in Icarus co-simulation in the long benches, VG preset at
   wake and runs that end on their settled proof. The sign-off of commit
   db2446d's tree took 62.7 minutes and 457 CPU-minutes. A co-simulated
   ``wake`` run at slow cost 3.81 and 5.55 s a simulated microsecond, with
   685 and 686 steps at its busiest event: the level shifters, the sense cells,
   the boundary buffers and the comparator's recovery still made the bursts,
   and the charge tolerance of 1e-16 C that the transistor sequencer needs
   made each of their transitions take 10 to 20 steps.
2. ngspice's default charge tolerance in the co-simulated runs, where no
   logic cell switches inside the comparator's decision. An event fell to
   about 220 steps, and the period moved by 0.02 % at most. At the 40 ns step
   limit, 7 of the 13 ``ftemp`` benches of the clean-clone sign-off of commit
   81686a8 stopped with NaN where the reference's preset ends; at 20 ns none
   of 22 start-up runs did (doc/failures/cosim-preset-nan.rst).
3. Fewer devices a step: one VDDD-absent detector for all twelve level
   shifters and latch-only shifters on the six static trim lines, 46
   transistors fewer. The co-simulated deck at slow (code 32, 45 us,
   ``ngspice -b`` on a copy of the deck that ``signoff sim`` wrote for
   ``wake``, the two run side by side) cost 0.75 s a simulated microsecond
   against 0.85 s before, with 3,293 accepted time points against 3,288.
4. Looser step control on top of 2: ``reltol=3e-4`` took an event to 124 to
   180 steps, but 2 of the same 22 start-up runs stopped with NaN, and a
   100 ns step limit stopped runs at tt and fast in start-up. Neither was
   kept (doc/failures/whole-circuit-step-bursts.rst).

Profile before and after
------------------------

Before is the tree of the previous landing (transistor sequencer, 20 ns step
limit, fixed record lengths), run with ``signoff sim`` on this 8-core machine
while a sign-off ran beside it. After is this tree, in the clean-clone
sign-off named below, with eight simulations at once. All netlists are
schematics. The runs are those at slow (ss, 1.4 V, 1.08 V, -20 C).

======================================  ============  ============  ============  ============  ============  ============
Figure                                  osc, before   osc, after    osc, after    wake, before  wake, after   wake, after
======================================  ============  ============  ============  ============  ============  ============
sequencer                               transistors   transistors   Icarus        transistors   Icarus        Icarus
code                                    32            32            32            31            0             63
record, us                              60            58.7          58.7          120           74.4          58.8
CPU, s                                  398           248           74            767 (a)       80            59
CPU a simulated us, s                   6.63          4.23          1.26          6.40 (a)      1.08          1.00
accepted time points                    11,856        12,654        5,819         24,334        6,589         6,245
rejected time points                    not printed   4,509         1,099         not printed   1,137         1,297
steps at the busiest judged event       744           738           226           745           229           226
VG peak over its final value            not printed   not printed   not printed   30.6 %        1.01 %        0.96 %
======================================  ============  ============  ============  ============  ============  ============

(a) The whole ``signoff sim`` process, which includes loading the netlist and
the measurement; the deck of that tree printed no CPU time of its own.

Before: ``signoff sim signoff/mocwakeclock.toml osc --corner slow`` and
``wake --corner slow`` on the previous landing's tree. Each event is counted
from the run's own waveform over the accepted time points within 50 ns of a
clock edge. The transistor ``osc`` run keeps 1e-16 C and shows what the
co-simulated sequencer, the default charge tolerance and the fewer devices
save together: a co-simulated microsecond costs about a third of a
transistor one, and an event about 230 steps against 740.

Sign-off total
--------------

The clean-clone ``.ci/run`` of commit 67ec724 on 2026-12-24 took 19 min 12 s
of wall time and 135.5 CPU-minutes on 8 cores, as it printed them, and
ended SIGNOFF OPEN with only the rows of parts not built yet open. Its
whole-circuit command benches made 92 transients and simulated 6,972 us in
them for 115.4 CPU-minutes, 0.82 to 0.92 s a simulated microsecond on average
by co-simulated bench (from each run's own line in the benches' logs):

=========  ====  =============  ============  ===================
Bench      Runs  Simulated, us  CPU, minutes  Busiest event, steps
=========  ====  =============  ============  ===================
ftemp      65    4,513          69.1          236
osc        6     470            17.6          738 (transistor), 226
trim       3     686            9.4           235
push       9     537            8.3           229
wake       7     545            7.8           229
codestep   2     222            3.1           226
=========  ====  =============  ============  ===================

``osc`` holds half of that for its three transistor runs. The deck benches
``power`` and ``pd`` (transistor sequencer) and the block benches take the
rest of the sign-off. At the same CPU time a 2-core machine would need at
least 68 minutes for the whole ``.ci/run``.

The aims of 1.5 s a simulated microsecond and 40 minutes and 180 CPU-minutes
are met. The aim of at most 200 steps an event is not: the busiest judged
event of a co-simulated run takes 215 to 236 steps, against 200, after the
four attempts above. Each event is a chain of about 50 node transitions, in
three round trips from the sequencer through the level shifters and back
through the sense cells, which keep the switch controls from overlapping
(whole-circuit-step-bursts.rst).
