Long tracks load the steered nets of mobcore
============================================

What failed
-----------

The first layout of ``mobcore`` passed DRC and LVS, but its extracted netlist
put 328 fF on DA, 207 fF on DB, 210 fF on DUMP and up to 580 fF on a trim net
(TA5, TB5). DA and DB are steered between the ramp capacitor and DUMP every
half period, and the trim nets whenever the code changes, so this charge is
shared at each steering edge. The whole circuit was sized for about 15 fF on
DA and DB and 5 fF on each trim net.

Cause
-----

The cell was eight rows of about 480 um. Every Metal2 track ran from its
devices to a Metal3 trunk beyond the right end of the rows, so most tracks
were nearly the full cell width, at 0.3 um spacing from their neighbours. In
the splitter rows the VC gate track also ran beside a VSS track that spanned
the row to reach the dummies at both ends.

Fix
---

``layout/mobcore.tcl`` now stacks 17 rows of about 239 um. The splitter sits
around a row of the three cascodes, with XSAF, XSBF, XSAD and XSBD in the
middle next to XMCA and XMCB. Tracks run only as far as their devices, levels
are 1.5 um apart, and each trunk sits at the median x of its net. The gates of
each row are joined by a Metal1 bar along the gate contacts, and the dummies
are tied to their tap row, which removes the gate tracks outside the
capacitor rows. ``signoff extract signoff/mobcore.toml mobcore`` then gives
14.6 fF on DA, 15.3 fF on DB, 26.2 fF on DUMP and at most 84.9 fF on a trim
net. The trim nets of bits 5 and 4 still span four and two full rows, because
their pieces are spread over the splitter for matching.
