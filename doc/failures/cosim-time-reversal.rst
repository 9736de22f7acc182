Co-simulated outputs placed behind the analog time
===================================================

The long whole-circuit benches run the sequencer in Icarus Verilog through
ngspice's d_cosim model, with XSPICE bridges into kit cells at its boundary.

What failed
-----------

With ``delay=1p`` on the d_cosim model, ngspice prints
``Error: time reversal (...) in Icarus Shim VPI!`` a few times in every
co-simulated run, and now and then ``XSPICE time is behind vtime``. In the
boundary bench (``benches/boundary.sp``) a 20 us run of 156 edges printed 3
to 5 such groups at each corner. Every edge still came back, but the outputs
concerned were placed 20 to 227 ps earlier than Icarus produced them.
``signoff`` voids a deck run that prints an error line.

Cause
-----

ngspice advances Icarus only after a time step has passed its truncation
test. When Icarus changes an output inside that step, d_cosim sets a
breakpoint just after the change, and ngspice backs up to it with the
integration order cut to one. When that shorter step fails its truncation
test in turn, ngspice accepts a time before the change, which Icarus has
already passed and cannot undo.

Fix
---

The boundary bench gives d_cosim an output delay longer than the 40 ns step
limit (``delay=50n``), so that every output is issued at Icarus's time plus
the delay and no step is ever cut back. The checker takes the delay off each
echo. Its three corners then run with no error or warning.

That does not suit the sequencer, whose output delay is part of the period
that the benches measure. The sequencer keeps ``delay=1p``. The command
benches read the ngspice log themselves, fail on every other error line, and
count the time-reversal lines of each run and print the count beside its CPU
time. Their effect on the figures is bounded by the rows ``cosim_frequency``
and ``cosim_duty``, which hold the co-simulated ``osc`` run against the
transistor sequencer at tt, slow and fast.

Image path in capitals
----------------------

The first clean-clone CI run of the co-simulated benches failed every
co-simulated run at its first step with ``Unable to open input file`` and
``mismatched XSPICE/co-simulator input counts: 10/0``. ngspice lowercases the
strings of a ``.model`` line, and the clone's temporary folder had capitals in
its name. Each run now copies the sequencer's image into its own run folder
under a lowercase name and gives d_cosim that relative name.
