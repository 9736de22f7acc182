Trim code and supply not applied within one ngspice session
===========================================================

What failed
-----------

In the ``trim`` range session at tt, codes 31 and 63 both gave 82.79 kHz, the
frequency of code 0, and ``ftemp`` swept every temperature at the first code of
its session. ``push`` gave equal frequencies at 1.5 V and 1.6 V. At slow and
fast, a run that stopped with NaN left the session unable to ``reset`` (``no
simulations run``), and ngspice exited with an error.

Cause
-----

The benches change the code and the supply with ``alterparam`` and ``reset``.
The harness feeds the code bits and the supplies through E sources whose gains
are parameter expressions, and those gains keep the values of the first run.
A ``reset`` after an aborted transient fails as a whole.

Fix
---

Not done yet. Each code, temperature and supply should be its own ngspice run
(the cost is the 12 s model load, small against a 4 minute run), or the E
source gains should be set with ``alter``. Until then the figures of ``trim``
and ``push``, and the temperatures of ``ftemp``, are not valid.
