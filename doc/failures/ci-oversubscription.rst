Sign-off configurations side by side held twice as many simulations as cores
============================================================================

What failed
-----------

The clean-clone ``.ci/run`` of commit 7e9bf61 took 6,992 s, of which the
whole-circuit configuration's ``spec`` check took 6,980 s, and the reference
configuration's ``refdc`` at slow ran past a 20-minute time-out in an earlier
clean-clone run of commit 90eb35a. In that earlier run, each whole-circuit
ngspice ran at about 6.6 s of CPU a simulated microsecond, against 3.1 s on an
idle machine (``osc`` at tt, ``signoff sim``).

Cause
-----

``make signoff`` started ``signoff run`` on every configuration in
``signoff/`` at once, and each run starts as many bench runs as the machine
has cores when it is not told otherwise. With the whole-circuit and the
reference configurations side by side, 16 ngspice processes shared 8 cores
(``ps`` during the run of commit 9a9431f showed eight runs of each), so every
run took about twice its CPU time in wall time, and more than one simulation a
core ran, against the rule of one at most.

Fix
---

``make signoff`` first ran two lanes whose cores added up to the machine's:
the whole-circuit configuration with ``signoff run -j`` of all cores but two,
and beside it the small configurations (drawn core, reference at DC) one after
another with ``-j 2``. The clean-clone ``.ci/run`` of commit 7dea80a, with the
two lanes, ended SIGNOFF OPEN for the whole circuit (only the rows listed in
``signoff/pending`` open) and SIGNOFF PASS for the other two, in 172 minutes
and about 1,070 CPU-minutes. No more than eight ngspice ran at once, but the
small lane ended after 43 minutes, and its two cores then stood idle while the
whole-circuit lane ran on six.

Run one after another, each with ``-j`` of every core, the small
configurations would hold the machine for about half an hour on three or four
cores, because the reference's few long ``refdc`` runs set their length. The
lanes therefore stay, with one core for the small configurations
(``SMALL_CORES`` = 1) and all the others for the whole circuit: the small lane
then ends late in the run, and no more simulations run than there are cores
(ci-time-limit.rst). ``CORES`` and ``SMALL_CORES`` can be set on the ``make``
command line.

Since the long whole-circuit benches run the sequencer in co-simulation, the
reference at DC has moved out of CI (``reference/reference.toml``, run by
``make reference``), because its operating points alone need over an hour of
CPU. The only small configuration left, the drawn core, takes about a minute
and a half (``signoff run -j 1 signoff/mobcore.toml``), so ``make signoff``
runs it first and then the whole circuit, each on every core, and the lanes
are gone.
