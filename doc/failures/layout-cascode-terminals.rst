Cascode gates and sources exchanged in the mobcore layout
=========================================================

What failed
-----------

The first extraction of the layout did not match the schematic: port VC had 3
source or drain connections and 3 gate connections too few, and 27 nets of the
series stacks were reported unmatched.

Cause
-----

The unit table of ``layout/mobcore.tcl`` lists drain, source and gate, while a
SPICE instance lists drain, gate and source. XMC1, XMCA and XMCB were copied in
SPICE order, so their gates were wired to N1, NA and NB and their sources to
VC.

Fix
---

The three cascode entries list drain, source and gate. ``signoff extract
signoff/mobcore.toml mobcore`` then matched 51 devices and 22 ports.
