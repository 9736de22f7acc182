Mirror current spread at the edge of 4 % sigma
==============================================

What failed
-----------

Summed over the loop's sensitivities with the kit's mismatch coefficients, the
spread of I_A at 27 C comes to about 5.2 % sigma, above the 4 % that the trim
range needs. The ten fixed seeds of ``refmatch`` give 3.98 % (tt, schematic),
so the row ``reference_spread`` is met by its draw and not by margin.

Cause
-----

The loop multiplies any ratio error between P1 and P3 by about 4.4, more than
the factor of 3 of the square-law estimate. With P1:P3 at 55 um2 a device,
1 mV between them moves I_A by 5.4 %, so this pair alone gives about 4.6 %
sigma (1 mV delvto steps, tt, schematic). The amplifier adds about 2.0 % and
M1:M3 about 1.9 %.

Fix
---

Not found within the other limits. A P1:P3 pair of 224 um2 cost the loop 30
degrees of phase margin at tt and 52 at fast, and a pair in stronger inversion
needs more VSG than D1 has at ss, -20 C, 1.4 V.
