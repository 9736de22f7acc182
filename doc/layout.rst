mobcore layout
==============

The matched core ``mobcore`` is drawn by the Magic Tcl script
``layout/mobcore.tcl``. It places the kit's own ``sg13_hv_nmos`` device
generator (``libs.tech/magic/ihp-sg13g2-fet.tcl``) for every unit of
``cells/mobcore.spice`` and draws straight wiring on Metal1 to Metal3. You
build the GDS with::

    make layout

which runs Magic with the kit's ``ihp-sg13g2.magicrc`` and writes
``build/layout/mobcore.gds``. The script prints the position of every pin as
it draws. It stops with an error, and writes no GDS, when Magic reports a
layout or output error.

Floorplan
---------

The core is 17 rows of devices in a cell of 239 um by 191 um. All devices
have L = 10 um except the cascodes, and each row is centred on the vertical
axis of the cell. Rows are listed from the bottom of the cell.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1 to 4
     - ramp capacitors, one 15-finger device of 10 um / 10 um fingers a row, gates alternating VA and VB
   * - 5, 6
     - splitter pieces of bit 5, A and B
   * - 7
     - splitter pieces of bit 4, A and B, with XSBF in the middle
   * - 8
     - splitter pieces of bits 3 and 2, with XSAD, XSAF and XSBD in the middle
   * - 9
     - cascodes XMCA, XMC1 and XMCB
   * - 10 to 13
     - rows 5 to 8 in reverse order, mirrored as described below
   * - 14 to 17
     - reference, mirror and trim source units on VG (M1, M3, MA, MB, TA, TB)

A unit is one instance of the schematic (for example XM13, two fingers of
1.6 um / 10 um). A splitter piece is two 1 um / 10 um fingers of one bit that
share their source, so XSA5 is 16 pieces and XSA0 is one single finger, which
is centred in a place of two fingers.

The splitter sits below the VG units with the cascode row at its centre, so
that DA, DB and DUMP stay within a few rows of XMCA and XMCB, and the cascode
sources NA, NB and N1 reach the top units of their stacks in row 14 with less
than 15 fF each. SA and SB connect every piece of their splitter, which gives
each of them about 150 fF.

The picture below is ``doc/mobcore-layout.png``, drawn from the GDS with the
kit's KLayout layer colours by ``make layout-png`` (``scripts/layout_png.py``).

.. image:: mobcore-layout.png
   :width: 100%

Common-centroid pattern
-----------------------

Rows 14 to 17 hold the 30 units on VG. From left to right they are::

    row 14   MA1 TA1 M31 M11 M32 M18 TB1 MB1
    row 15   MA2 TA2 M12 M33 M17 TB2 MB2
    row 16   MB3 TB3 M13 M34 M16 TA3 MA3
    row 17   MB4 TB4 M14 M35 M15 M36 TA4 MA4

Row 17 holds the same devices as row 14 in reverse order, and row 16 those
of row 15, so every stack has its centroid on the vertical axis. Because the
track channels above the four rows differ in height, the centroid of M3 lies
0.25 um below those of the other stacks. M1 and M3 alternate in the middle of every row, with
the mirror and trim source units outside them and a dummy at each row end.
Consecutive units of a stack sit in the same column of adjacent rows or two
places apart in one row, which keeps the series nodes short. The exceptions
are NA2, NB2, NTA2 and NTB2, which cross from one side of the block to the
other. The top units (XM11, XM31, XMA1, XMB1, XTA1, XTB1) are in row 14,
next to the splitter.

The splitter rows read, from left to right::

    row 13   A5 B5 B5 A5 B1 A5 B5 B5 A5
    row 12   B5 A5 A5 B5 A0 B5 A5 A5 B5
    row 11   A4 B4 A4 B4 BF B4 A4 B4 A4
    row 10   B3 A3 B2 BD AF AD A2 B3 A3
    row 8    A3 B3 A2 AD AF BD B2 A3 B3
    row 7    B4 A4 B4 A4 BF A4 B4 A4 B4
    row 6    B5 A5 A5 B5 B0 B5 A5 A5 B5
    row 5    A5 B5 B5 A5 A1 A5 B5 B5 A5

Here A5 is a piece of XSA5, AF of XSAF and AD of XSAD. Rows 5, 6, 12 and 13
are each mirror-symmetric about the vertical axis, and rows 6 and 12 are rows
5 and 13 with A and B exchanged, so XSA5 and XSB5 take the outer and the inner
places equally often. Rows 7 and 11 do the same for bit 4. Row 10 is row 8
turned through 180 degrees, so the two pieces each of XSA2, XSB2, XSAD and
XSBD, and the four of XSA3 and XSB3, are point-symmetric. XSAF takes the
middle of rows 8 and 10 and XSBF the middle of rows 7 and 11.

Every bit therefore has its centroid on the vertical axis. In height, the
centroids of bits 3 and 2, XSAF, XSAD and XSBD lie 1.5 um below those of the
other bits, because row 8 has its track channel between it and the cascode row
and row 10 does not. The single pieces XSA1, XSB1, XSA0 and XSB0 take the
middle of the outer rows, so their centroids are off the centre in height.

The ramp capacitors are interleaved finger by finger. Rows 1 and 4 start with
a CA finger and rows 2 and 3 with a CB finger, so each capacitor has 30
fingers and both have their centroid at the centre of rows 1 to 4.

Dummies
-------

Every splitter row and every VG row ends in a dummy piece at both ends, two
1 um fingers in the splitter rows and two 1.6 um fingers in the VG rows. A
Metal1 plate covers each dummy and ties its gate, source and drain to the tap
row below it, so the kit's LVS drops them.

Wiring and pins
---------------

Every device has its gate contacts on its lower side. In every row except
the capacitor rows, all gates other than those of the dummies share one net,
and a Metal1 bar joins the gate contacts along the row. The capacitor rows take VA and VB on two Metal2
tracks below the row instead.

Sources and drains run up on Metal1 to Metal2 tracks above their row. A track
runs only as far as the devices of its net in that row, and tracks that do
not overlap share a level. Levels are 1.5 um apart. Strips on VSS run up to
the next tap row instead of to a track.

A net that appears in more than one channel, and every port, gets a vertical
Metal3 trunk. The script places each trunk at the median x of its net's
stubs, or at the cell axis for a gate bar, and moves it to the nearest place
at least 1 um from the trunks it would meet. DA, DB, DUMP, the trim nets and the gate nets are placed first. The
gate bars reach their trunks through a Via1 and Via2 stack below the bar.

A substrate tap row runs below every row and at the top of the cell. Each is
strapped to VSS on Metal1 and joined to the VSS trunk at the left edge.

Every port is a Metal3 label at the top end of its trunk, inside the cell, so
you connect to it from Metal4 with a Via3 on that trunk end. The table gives
the top end of each trunk. The cell spans x from -120.2 um to 118.9 um and y
from -0.05 um to 191.15 um.

.. list-table::
   :header-rows: 1

   * - Port
     - x (um)
     - y (um)
   * - VG
     - 0.00
     - 183.65
   * - VC
     - 0.00
     - 143.65
   * - D1
     - -1.69
     - 107.45
   * - D3
     - -20.96
     - 159.55
   * - DA
     - -9.38
     - 121.55
   * - DB
     - 11.38
     - 131.85
   * - TA5, TB5
     - 13.18, 9.18
     - 146.45, 149.45
   * - TA4, TB4
     - 14.18, 8.18
     - 125.85, 128.85
   * - TA3, TB3
     - 55.30, 53.30
     - 115.55, 112.55
   * - TA2, TB2
     - 33.74, 31.74
     - 121.55, 118.55
   * - TA1, TB1
     - 11.38, 11.38
     - 66.25, 153.15
   * - TA0, TB0
     - -4.19, -4.19
     - 142.85, 76.55
   * - DUMP
     - 10.18
     - 120.05
   * - VA, VB
     - 1.00, -1.00
     - 43.15, 44.65
   * - VSS
     - -119.83
     - 191.10

Sign-off results
----------------

The figures below come from ``signoff run signoff/mobcore.toml`` on the
extracted layout, which gave SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck
     - no violation (antenna and density rules not run)
   * - LVS against ``cells/mobcore.spice``
     - 51 devices and 22 ports match, shorted dummies dropped
   * - Area
     - 45,727 um2 (239 um by 191 um)
   * - Wiring capacitance, sum over the extracted netlist
     - 2,171 fF
   * - ``ramp_capacitor_match``, limit 0.5 %
     - 0.020 % at tt, 0.021 % at slow, 0.020 % at fast
   * - Planted fault ``mobcore-wrong-drain``
     - caught by LVS

The row ``ramp_capacitor_match`` is measured by ``benches/mobcore_caps.sp``.
It drives VA and VB in two copies of the core at 1.25 V through 1 kOhm, with
the other ramp node held, and compares the series capacitance at 100 kHz. In
that run the extracted core gives 13.03 pF for CA and 13.02 pF for CB at tt.
``signoff sim signoff/mobcore.toml mobcore_caps --corner tt --schematic``
gives 12.64 pF for both.

The whole-circuit benches of ``signoff/mocwakeclock.toml`` simulate every
block from its schematic, mobcore included, so the trim is not yet judged on
this extracted layout in CI. The reference's DC benches (``refdc``,
``refmatch``) read device operating points by schematic name and run from
``reference/reference.toml`` on the schematic as well.

Port net capacitance
--------------------

The table gives the capacitance of each port net in
``build/extracted/mobcore.spice``, written by ``signoff extract
signoff/mobcore.toml mobcore``. Each figure is summed over every capacitor on
the net, and the part to VSS is given separately. The rest couples to other
nets of the core.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To VSS (fF)
   * - VG
     - 270
     - 239
   * - VC
     - 515
     - 451
   * - D1
     - 0.7
     - 0.3
   * - D3
     - 3.4
     - 0.9
   * - DA
     - 14.6
     - 6.0
   * - DB
     - 15.3
     - 4.9
   * - TA5, TB5
     - 84.7, 84.9
     - 29.6, 28.7
   * - TA4, TB4
     - 44.5, 45.1
     - 15.3, 14.2
   * - TA3, TB3
     - 37.9, 37.7
     - 13.3, 13.5
   * - TA2, TB2
     - 17.2, 17.0
     - 7.2, 7.1
   * - TA1, TB1
     - 4.3, 4.2
     - 2.1, 2.2
   * - TA0, TB0
     - 1.2, 1.2
     - 0.8, 0.8
   * - DUMP
     - 26.2
     - 8.9
   * - VA, VB
     - 415, 412
     - 377, 374

Most of the capacitance on the gate nets belongs to the generated devices,
not to the wiring. Extracted alone in Magic with the kit's rules, one
1 um / 10 um splitter finger carries 2.88 fF from gate to substrate, one
two-finger 1.6 um / 10 um unit 6.71 fF and one 10 um / 10 um finger 10.6 fF.
The devices alone therefore give about 427 fF on VC, 228 fF on VG and 318 fF
on VA and on VB, and the wiring adds the rest.

Part of that device figure is counted twice. The kit's Magic extraction rules
(``libs.tech/magic/ihp-sg13g2-extract.tech``, the ``gatpoly`` lines near line
200) give all poly, transistor gates included, 87.4 aF/um2 of area capacitance to
the substrate, although the device model already holds the gate capacitance.
This adds about 136 fF to VC, 95 fF to VG and 262 fF to each of VA and VB.
It is a limitation of the kit's extraction rules, and it is not corrected
here. The ramp capacitors read 13.03 pF extracted against 12.64 pF on the
schematic (``mobcore_caps`` at tt above), 3.1 % more, of which the double
count on VA and VB (about 0.26 pF) is about 2 points, so the extracted core
runs a few percent slower at a given code than the schematic. On an earlier
tree, with the same core and an earlier reference, the trim absorbed that: at
tt the search landed on code 32 with 0.062 % error (``trim`` at tt,
``signoff sim``, mobcore extracted), and the range stayed -22.68 % to
+21.34 % around it. This tree has not been run that way.

Planted fault
-------------

``tests/cases/faults/mobcore-wrong-drain.patch`` is a deliberate test bug. The
``[[fault]]`` of ``signoff/mobcore.toml`` applies it to a copy of the project,
rebuilds the GDS there with ``make layout`` and expects LVS to fail. It wires
the drain of XMA1, one unit of mirror A, to DB instead of NA.
