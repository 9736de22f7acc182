Via1 cuts not generated in the mobcore layout
=============================================

What failed
-----------

The first ``make layout`` wrote a GDS after Magic had reported 1,708 output
errors, each "CIF error in cell mobcore, layer VIA1: no room for contacts in
area!". Those vias had no cut in the GDS.

Cause
-----

The script painted each Via1 and Via2 as a 0.19 um square, the size of the
cut. In the kit's Magic technology a via type is the area from which Magic
generates the cuts, and that area must be at least 0.2 um wide, as the kit's
own ``sg13g2::via1_draw`` requires.

Fix
---

The script paints every via as a 0.2 um square. It now deletes the old GDS
before it draws, and exits with an error and no GDS when Magic reports any
layout or output error.
