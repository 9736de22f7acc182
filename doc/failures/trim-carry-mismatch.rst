Major carry spread over the mismatch samples
============================================

What failed
-----------

With splitter units of 1 um / 10 um, the step of I_A across the major carry
31 to 32 ran from -0.041 % to +1.239 % over the ten fixed-seed samples at tt
(``refmatch``, ``make reference``, schematic), about 0.36 % sigma around the
0.705 % of the part without mismatch. Sample 1 was not monotonic at the carry,
and three samples lay outside 0.3 % to 1.0 % (row ``trim_carry_mismatch``).

Cause
-----

The carry moves the 32 units of bit 5 onto DA and the 31 units of bits 4 to 0
off it, so its error is the mismatch of 63 units. The splitter runs in weak
inversion at about 4 nA a unit, where a unit's current error is its VT error
over n UT. A 10 um2 unit has about 2.2 mV sigma of VT, 6 % of its current, and
sqrt(63) of those is about half a unit, 0.35 % of f(32).

Fix
---

The units are 8 um / 10 um, eight times the area, which brings the carry to
0.40 % to 0.93 % over the same samples (``signoff sim reference/reference.toml
refmatch --corner tt --samples 10``, schematic). The fingers grow in width and
keep their length, so the splitter rows of the layout grow in height only and
the cell goes from 239 um by 191 um to 239 um by 247 um.

The splitter gates now put about 11,000 um2 of gate on VC, eight times as
much as before. At wake the VC preset then came too late: VG overshot 67 % at
tt (``refwake``, schematic), because the cascodes blocked M1 until VC arrived
and the amplifier kept raising VG. The preset current into VC and its replica
leg went from 16 to 128 bias units, and the main replica from 2 I1 to 8 I1, so
that VC also settles fast after the preset. The replica keeps fingers of the
old width, because 8 um fingers moved NR and left the M1 stack 35 mV of
headroom at fast (``refdc``).

Two sizings of the preset were dropped on the way. Widening the replica leg's
switch with the leg put 16 times the gate load on PRESET, which has a weak
pull-up, and left 12 % of overshoot at fast, so that switch stays at
2 um / 0.5 um. A preset of 256 bias units gave 7.8 % at fast, but a
co-simulated scan run at tt, code 36, stopped with "Timestep too small" at
3.14 us, where PRESET switched the 256-unit source onto VC. At 128 units the
same deck runs through.
