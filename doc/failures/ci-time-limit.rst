CI ran past its two-hour limit
==============================

What failed
-----------

The project's CI stopped at its limit of 7,200 s on the tree of commit cca5abd.
By then ``signoff/mobcore.toml`` and ``signoff/reference.toml`` had ended
SIGNOFF PASS, and the whole-circuit configuration was still running. The same
sign-off on the machine used before, from a clean clone of commit
7dea80a, took 10,298 s and about 1,070 CPU-minutes.

Cause
-----

Two causes add up.

- Packing. ``make signoff`` ran the whole circuit on six cores and the small
  configurations in turn on the other two (ci-oversubscription.rst). The small
  lane ended after 43 minutes, and its two cores then stood idle for the
  remaining two hours, while the sixteen long jobs of ``trim`` and ``ftemp``
  ran in three rounds on six cores.
- Runs that settle the loop more often than they need to. Every whole-circuit
  run starts from power-down and spends 36 to 47 us letting the reference
  loop settle within 0.02 % before it judges any period. ``trim`` ran codes 0,
  31, 32 and 63 and the neighbours of its estimate as separate runs, and
  ``ftemp`` ran each neighbour of its estimate as a run of its own. A code that
  steps inside a run after the first has settled needs only 4.6 periods, as
  ``make scan`` does for its 64 codes.

The loop's settling time itself was not shortened. With twice the loop
amplifier's bias currents (tail and second stage, and the preset copy of the
second stage) its crossover rose from 39.6 to 63.3 kHz at tt and its phase
margin fell from 58.9 to 48.6 degrees (``loop`` at tt, schematic), which
leaves too little for fast, where the margin is lowest (54.7 degrees in the
clean-clone sign-off of commit 7dea80a). Fast was not run with the change.
With 131 nA in I1 (``loop`` at tt), the nodes D1 and D3 are estimated from
their gate loads to put poles a few hundred kilohertz up, which would bound
the crossover. The settling time
that the runs allow has no slack to give either: in the ``trim`` run of code
63 at tt (61.3 us), the two periods before the judged pair still differed by
0.066 % (``signoff sim``, mobcore extracted).

Fix
---

- ``make signoff`` gives the small configurations one core and the whole
  circuit the other seven. The small configurations need about 90
  CPU-minutes, most of it in three long ``refdc`` runs and their planted
  fault, so on one core they end late in the run instead of leaving cores
  idle for its last two hours.
- ``osc``, ``push`` and ``power`` ran 90 us at every corner, the length that
  85 C needs. They now stop where the harness's node TEND crosses zero, after
  the settling time and 3.2 estimated periods at the run's temperature, as the
  command benches do: 66.7 us at 27 C, 59.8 us at -20 C and 87.4 us at 85 C.
  At tt, ``osc`` read 99.94019 kHz in 15,584 steps against 99.94028 kHz in
  21,034 steps over 90 us (``signoff sim``, mobcore extracted). The slow
  corner has the least slack, because its periods run 13 % longer than the
  estimate for -20 C: ``osc`` there shows its judged periods within
  0.011 % and ``push`` within 0.016 %, against the 0.02 % required, and the
  pushing figure reads 0.086 % against 0.093 % from the 90 us records. At
  tt ``push`` reads 0.063 % (periods within 0.012 %) against 0.058 %, at
  fast 0.0372 % either way, and ``osc`` at the seven
  crossings (schematic) shows its periods within 0.0043 %.
- ``trim`` runs the carry pair 31 and 32 as one run, and both searches run the
  neighbours of the estimate that are not known yet as one run that steps
  through them (``run_groups`` in ``python/mocwakeclock/trim.py``). An
  ``ftemp`` job is then six runs instead of seven or eight, and a ``trim`` job
  four instead of six or seven. Both print ``codes`` (codes measured) and
  ``runs`` (ngspice runs).

The new tree was not timed by a whole CI run: on the machine used for this
change one whole-circuit run costs about 2.1 times the CPU time that it cost on the
earlier machine (``osc`` at tt, 90 us, schematic netlists: 587 s for 21,032
steps, against about 13 ms a step before), so the whole sign-off would have
taken about four hours there.

Since then
----------

The long benches run the sequencer in co-simulation, VG is preset at wake, and
every run ends as soon as two periods agree within 0.02 %, so a run is 47 to
136 simulated microseconds instead of a fixed record. The reference at DC
runs outside CI (``make reference``). The sign-off of this tree took 62.7
minutes and 457 CPU-minutes on 8 cores, within CI's limit but above the 40
minutes and 180 CPU-minutes aimed at (doc/simulation-cost.rst).

