Major carry spread over the mismatch samples
============================================

What failed
-----------

With splitter units of 1 um / 10 um, the step of I_A across the major carry
31 to 32 runs from -0.041 % to +1.239 % over the ten fixed-seed samples at tt
(``refmatch`` in ``make reference``, schematic, commit 3acc5b4 with the carry
measurement added), about 0.36 % sigma around the 0.705 % of the part without
mismatch. Sample 1 is not monotonic at the carry, and three samples lie
outside 0.3 % to 1.0 % (row ``trim_carry_mismatch``). The row stays open.

Cause
-----

The carry moves the 32 units of bit 5 onto DA and the 31 units of bits 4 to 0
off it, so its error is the mismatch of 63 units. The splitter runs in weak
inversion at about 4 nA a unit, where a unit's current error is its VT error
over n UT. A 10 um2 unit has about 2.2 mV sigma of VT, 6 % of its current, and
sqrt(63) of those is about half a unit, 0.35 % of f(32).

Attempt 1, dropped
------------------

Units of 8 um / 10 um, eight times the area, brought the carry to 0.40 % to
0.93 % over the same samples (``signoff sim reference/reference.toml refmatch
--corner tt --samples 10``, schematic). The drawn core passed DRC and LVS at
239 um by 247 um. The wider units cost the rest of the reference more than
they gave:

- The splitter gates put about 11,000 um2 of gate on VC. VG overshot 67 % at
  wake at tt (``refwake``), because the cascodes blocked M1 until VC arrived.
  A VC preset of 128 bias units and a replica fed with 8 I1 brought it back
  to 4.0 %, 1.0 % and 8.1 % at tt, slow and fast (``refwake``, ``signoff
  sim``, schematic), and the active power at tt rose to 8.36 uW from 7.27 uW
  (``power``, ``signoff sim``, schematic, measured while the 8 I1 replica
  still had 8 um fingers).
- A preset of 256 units stopped a co-simulated scan run at tt, code 36, with
  "Timestep too small" at 3.14 us, where PRESET switched the source onto VC
  (``make scan``, schematic).
- With the 128-unit preset, ``osc`` at the crossing ff, 1.6 V, -20 C (``make
  crossings``, schematic) stopped with "Timestep too small ... trouble with
  node vr" at 5.11 us, as D3 came up to VR. The 1 um splitter passes that
  crossing (``make crossings``, commit 3acc5b4).
- DUMP sat 15 mV lower at ss, 85 C, 1.6 V, code 0, and the idle drain DB fell
  to 0.43 V (``refdc`` at that crossing), so the B cascode lost 109 mV of
  headroom. 32 um dump switches in rampsw mended that.

A circuit whose start-up stops the simulator at one crossing cannot stand in
the sign-off, so the 1 um units are back. A next attempt should keep the
splitter's gate off VC, for example with a gate node of its own fed by a
replica, so that the cascodes and the loop do not wait for the splitter.
