Kernel layout
=============

The kernel (``spice/kernel.spice``, subcircuit ``kernel``) is drawn by one
Magic Tcl script, ``layout/kernel.tcl``. ``make layout`` runs it in batch and
writes ``build/layout/kernel.gds``; ``make layout-png`` redraws
``doc/kernel_layout.png`` from that GDS. Every device comes from the kit's
own generators (``magic::gencell``), and the script paints the wires, vias
and labels itself.

.. image:: kernel_layout.png
   :width: 300

Floorplan
---------

A horizontal switch row runs through the middle of a MIM array of 12
columns by 22 rows. The p half of every switch sits above the row's axis and
the n half is its mirror image below it. Each of the ten rotating nodes owns
one column (ra0, rb0, ra1, ... rb4 from left to right), so its two units sit
directly above and below its own switches, mirror-symmetric about the axis.
A met4 strip 0.8 um wide joins the two units through the switch row, 57 um
from plate to plate.

From the axis outward, each half of the switch row holds:

* the bus band, eight met3 lines (vinp, ch1p, ch2p, ch3p, ch3n, ch2n, ch1n,
  vinn from top to bottom),
* the nfet row (W=10, L=0.15, one finger) with its vss rail,
* the pfet row (W=5, L=0.35, one finger) in one n-well with its vdd rail,
* the 24 phase lines in met1 (0.34 um wide at 0.68 um pitch), which run
  under the rotating units, where the units' bottom plates shield them from
  the rotating nodes.

True and complement phases are neighbouring lines, and the two copies of each
line (p half and n half) are joined at the left end, where the ports are
labelled. A switch is built from legs of one nfet and one pfet. The sample
switch is two legs in parallel (W=20 and W=10 in all), so both device rows are
only as tall as a share switch. A node column holds five legs a half: the two
sample legs, then the legs to ch1, ch2 and ch3. The pair shorts sit in the
left dummy column and the precharge switches, whose common side is ``vcm``,
in the right one.

Each half of the array holds, from the axis outward:

* the rotating row, ten units of the small size between two small dummies,
* a row of small dummies,
* a row of large dummies,
* seven history rows of large units between two large dummies,
* an outer row of large dummies.

So every rotating unit is ringed by units of its own size (the switch row on
the fourth side), and every history unit by units of its own size. The two
dummy rows are where the sizes meet.

Unit sizes and counts
---------------------

The kernel uses two sizes of the kit's ``sky130_fd_pr__cap_mim_m3_1``. Both
sizes and both counts sit at the top of ``layout/kernel.tcl``, and
``rotating_cap`` and ``history_cap`` in ``spice/kernel.spice`` must hold the
same units, since the schematic is LVS's reference.

============= ========== ============= ===================================
unit          size (um)  value at tt   used for
============= ========== ============= ===================================
small         16.8       0.575 pF      rotating capacitors, 2 a capacitor
large         22.21      1.000 pF      history capacitors, 22 a capacitor
============= ========== ============= ===================================

The values are those that the ``model`` bench's block run simulates for one
unit at tt.

============================ ============ ===================================
units                        count        where
============================ ============ ===================================
rotating, small              20           row next to the switch row
small dummies                28           ends of the rotating row, and the
                                          row beyond it
history, large               132          7 rows a half
spare history slots          8            large dummies, outer end of an
                                          end column
large dummies                76           the row facing the small dummies,
                                          outer columns and outer row
============================ ============ ===================================

The kit's MIM cell is its capacitor plus 1.86 um in x and 0.4 um in y. Rows
keep 1.2 um between bottom plates, so the small rows are 18.4 um apart and
the large ones 23.81 um. Both sizes share the column pitch of 25.27 um,
because every rotating unit must sit over its own switch column. Each unit
is placed with its right edge at the same x whatever its size, so the met4
strip of its bottom plate lies on its column's vss line. Those lines run along
the column gaps, cross the switch row and tie its vss rails. A dummy's top
plate is tied to its own bottom plate, so LVS drops it.

Note that the phase lines reach 45.01 um from the axis and the bottom
plates of the 16.8 um units cover them up to 45.14 um (the kit's met3 stops
0.06 um inside its cell). The script stops with an error when a smaller
rotating unit or a wider phase pitch would leave the outer lines
unshielded. The phase drivers were sized on lines 0.4 um wide at 0.8 um
pitch, which only the 19.6 um units covered. At the 0.68 um pitch the lines
are 0.34 um wide, and the extracted load of each ring phase line (137 to
184 fF) stays within 2.3 % of what it was, so the drivers see the load that
they were sized for.

Changing Ch to 24 units is the line ``set history_units 24`` in the script
plus two more units in ``history_cap``. A half holds three capacitors' units
in ten columns, so 24 units take 8 history rows a half instead of 7. The
rotating capacitors follow ``rotating_size`` and the two units of
``rotating_cap``.

History capacitors
------------------

The history units fill the upper half column by column from the axis
outward, one capacitor after the other (ch1p, ch1n, ch2p, ch2n, ch3p, ch3n,
11 units each). The lower half is the upper half turned by 180 degrees about
the array's centre: unit (c, r) below the axis belongs to the capacitor of
unit (11 - c, r) above it. Every history capacitor is therefore
point-symmetric about the centre, and a linear gradient moves the p and n
capacitors alike.

An odd count is allowed. With 23 units, say, the upper half holds 12 units
of each p capacitor and 11 of its n partner, and the image of the twelfth
p unit belongs to the n partner. Each pair then has 23 units a side and is
point-symmetric as a pair, and only that one unit stands off the centroid.

Since a capacitor has more units than a column has rows, a column holds at
most two capacitors. Each unit reaches a met5 wire over the gap at its left or
its right, whichever carries its own capacitor, so no history wire crosses a
plate of another net. The wires run out past the dummy rows to six met4
collection lines, which meet six met5 trunks at the left edge, and each trunk
drops onto its bus line in the switch row.

Cross-swap
----------

Every leg's outer strip has its own met2 strap into the bus band, and the
procedure ``landing`` picks the bus half that it lands on. Drawn correctly,
each leg lands on the bus of its own half, and the gate phase (procedure
``gate``) decides whether capacitor A or B of a pair meets that half in a
given slot. Because the p lines lie above the n lines in the band, the
mirrored straps of a p leg and an n leg never overlap. The planted fault
``tests/faults/layout_straight_cross_swap.patch`` changes the one line in
``landing`` so that every switch of an A capacitor lands on the p bus and
every switch of a B capacitor on the n bus. That layout still builds, and its
wiring is exactly that of ``tests/faults/straight_cross_swap.patch`` applied
to the schematic (LVS between the two matches).

Area and extraction
-------------------

The kernel measures 345 um by 599 um, ``kernel.area_um2`` = 2.0684e5 um2 (as
signoff prints it). The two dummy rows where the sizes meet take 42.2 um of
that height a half. DRC (KLayout and Magic) and LVS are clean, from
``signoff run signoff/kernel.toml`` at commit c7df416 (run kernel-c7df416).

Magic extracts the met4 of every MIM unit's top contact over the unit's own
bottom plate as wiring, since the MIM layer does not shield it in Magic's
plane order. A lone large unit gives 43.9 fF from top to bottom plate and
2.3 fF to the substrate, 46.2 fF in all, and a lone small unit 25.6 fF and
1.7 fF, 27.3 fF in all. That is 4.6 % of the large unit and 4.7 % of the small
one, so it raises Cs and Ch nearly alike and leaves their ratio alone. The
table gives the extracted capacitance of each node to all other nets
(netlist ``build/extracted/kernel.spice`` from
``signoff extract signoff/kernel.toml kernel``), and the part left after the
units' own 27.3 or 46.2 fF each.

========================= ============= ====================
node                      extracted fF  without the units fF
========================= ============= ====================
each of ra0 ... rb4        112.4         57.8
ten rotating nodes, sum   1123          578
ch1p                      1353          336
ch1n                      1435          418
ch2p                      1389          372
ch2n                      1439          422
ch3p                      1392          375
ch3n                      1412          395
vinp                      171.3
vinn                      170.5
========================= ============= ====================

Of the 57.8 fF on a rotating node, 15.5 fF goes to vss (strip and straps),
8.3 fF to vdd (straps over the n-well), 5.9 fF each to vinp and vinn (the
strips of the sample legs beside each other), 16.8 fF to the history nets,
mostly through the share legs, and 5.5 fF to the phase lines. The largest
coupling between two history nets is 99 fF (ch3p to ch3n), about 0.4 % of Ch.

With the units and the switches' junctions, the ``model`` bench's block runs
(run model-63e7f5b) find these node totals:

========= ================== ==================== ================
corner    rotating node (pF) history nodes (pF)   small unit (pF)
========= ================== ==================== ================
tt        1.348              23.46 to 23.54       0.575
slow      1.501              26.20 to 26.29       0.648
fast      1.203              20.86 to 20.95       0.506
========= ================== ==================== ================

The kernel alone on this extraction (``kernel_tones`` of run kernel-c7df416,
each output loaded with the input capacitance of a 150 uA follower, 109, 98
and 113 fF) stays inside the 0.9 to 1.1 MHz limit:

========= ============ ================
corner    f3db (MHz)   rejection (dB)
========= ============ ================
tt        1.001        31.9
slow      1.041        31.7
fast      0.967        32.0
========= ============ ================

The whole circuit on the same extraction gives 0.989, 1.032 and 0.955 MHz
(``tones``, run tones-63e7f5b), about 1 % below the kernel alone. Its
rejection is higher, 34.6 to 35.1 dB, since the followers' output pole
near 5.3 MHz and the ADC's sampling add to the kernel's.

With the straight cross-swap drawn, the kernel alone gives 0.588, 0.558 and
0.615 MHz at tt, slow and fast (fault ``layout_straight_cross_swap`` of run
kernel-c7df416).
