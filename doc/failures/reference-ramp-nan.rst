Reference benches stopped by NaN at the fast corner
===================================================

What failed
-----------

The ``start`` bench stopped at ff, 85 C with ``Timestep too small ... trouble
with node "vr"`` 9.1 us into the supply ramp, and the transient operating
points of ``refdc`` and ``refmatch`` failed the same way at some supplies, codes
and seeds.

Cause
-----

The kit's PSP models return NaN when a long step meets a fast change. During a
slow supply ramp with PD low, the preset detector and its inverter pass through
mid-supply, and the preset switches turn on and off quickly.

Fix
---

``start`` limits the step to 10 ns, and the transient operating points use 5 ns
steps over a 10 us ramp and 50 us in all (40 us in ``refmatch``), which ended
within 50 ppm of a 200 us run. Each bench sets ``trtol=1`` as the whole-circuit
harness does. Note that ``optran`` loses its settings at ``reset``, after which
a plain Newton point lands on the zero state, so ``refmatch`` sets it again.

With 8u dump switches in rampsw, the transient operating point of ``refdc``
ended in NaN again at tt, 1.6 V, code 32, with 5 ns steps, also when each point
restarted from the parsed circuit. ``refdc`` now restarts every point with
``reset`` and takes 2 ns steps, and completes its twelve points at tt, slow and
fast (schematic). The 4 ns step passed that point too, and a 20 us ramp with
5 ns steps did not.

In the clean-clone sign-off of commit 90eb35a, ``refdc`` at the slow corner
had not finished after its 20 minutes, while the whole-circuit configuration
ran beside it on every core. The bench's time-out is now 45 minutes.

``refwake`` kept a 50 ns step limit. At the crossing ``ff_rc_wcs`` (ff,
1.6 V, 85 C, MIM capacitor 1.1 times typical) it stopped 1.9 us after the PD
release with ``Timestep too small ... trouble with node "vr"``, as the preset
switches turned off (``make crossings``, schematic netlists). With steps of at
most 10 ns, as in ``start``, it runs through there: VG overshoot 6.97 %, I_A
settled within 0.25 % 31.5 us after the release (``refwake`` at
``ff_rc_wcs``, ``signoff sim``, schematic; 6.92 % and 31.2 us with mobcore
extracted). At tt, slow and fast (mobcore extracted) it gives 4.46, 1.05 and
8.91 % of overshoot and 25.7, 26.2 and 35.6 us.
