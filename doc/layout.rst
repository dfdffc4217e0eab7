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
in the right one. The six mode gates stand in the switch row left of the
array, next to the history trunks (see below).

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
sizes and the three counts sit at the top of ``layout/kernel.tcl``, and
``rotating_cap``, ``history_fixed`` and ``history_switched`` in
``spice/kernel.spice`` must hold the same units, since the schematic is LVS's
reference.

============= ========== ============= ===================================
unit          size (um)  value at tt   used for
============= ========== ============= ===================================
small         16.8       0.575 pF      rotating capacitors, 2 a capacitor
large         22.5       1.026 pF      history capacitors, 10 fixed and
                                        11 switched a capacitor
============= ========== ============= ===================================

The values are those that the ``model`` bench's block run simulates for one
unit at tt.

============================ ============ ===================================
units                        count        where
============================ ============ ===================================
rotating, small              20           row next to the switch row
small dummies                28           ends of the rotating row, and the
                                          row beyond it
history, large               126          7 rows a half
spare history slots          14           large dummies, outer end of an
                                          end column
large dummies                76           the row facing the small dummies,
                                          outer columns and outer row
============================ ============ ===================================

The kit's MIM cell is its capacitor plus 1.86 um in x and 0.4 um in y. Rows
keep 1.2 um between bottom plates, so the small rows are 18.4 um apart and
the large ones 24.1 um. Both sizes share the column pitch of 25.56 um,
because every rotating unit must sit over its own switch column. The kit's
cell grows to the left with its size, and at the former 25.27 um pitch a
22.5 um unit's capacitor came within 1.34 um of the next column's bottom
plate (rule capm.11). Each unit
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
are 0.34 um wide. Each line also crosses the mode gates on its way from the
joiners to the array, and its extracted load is 154 to 199 fF on a ring
phase line, about 15 fF (8 to 11 %) more than before the mode gates were
drawn.

Re-tuning the fixed part to 12 units is the line ``set
history_fixed_units 12`` in the script plus two more units in
``history_fixed``; the switched part follows ``history_switched_units`` and
the unit's size ``history_size`` in the same way. The counts were chosen on
the extraction: the two modes need history in a ratio near 2.07, which no
pair of even counts gives, and the rotating units cannot shrink, so 10 fixed
and 11 switched units of 22.5 um centre both (``doc/failures.rst``). A half holds the units of both parts of three capacitors in ten
columns, so up to 23 units a capacitor fit in 7 history rows a half and 24
take 8. The rotating capacitors follow ``rotating_size`` and the two units of
``rotating_cap``.

History capacitors
------------------

Each history capacitor is two parts: the fixed part on the history node
(ch1p, say) and the switched part on its own node (ch1p_sw), which the mode
gate joins to the history node in the 1 MHz mode. The array treats the
twelve parts alike. Their units fill the upper half column by column from
the axis outward, one part after the other (ch1p, ch1n, ch1p_sw, ch1n_sw,
ch2p, and so on, 5 units a half of a fixed part and 5 or 6 of a switched one). The
lower half is the upper half turned by 180 degrees about the array's centre:
unit (c, r) below the axis belongs to the part of unit (11 - c, r) above it.
Every part is therefore point-symmetric about the centre, and a linear
gradient moves the p and n capacitors, and the fixed and switched parts,
alike.

An odd count is allowed, and the switched parts have one. With 11 switched
units the upper half holds 6 units of each p switched part and 5 of its n
partner, and the image of the sixth p unit belongs to the n partner. Each
pair then has 11 units a side and is point-symmetric as a pair, and only that
one unit stands off the centroid, as in the former history of 22 units a
capacitor. Every fixed part, which carries the history in both modes, is
point-symmetric on its own.

Each unit reaches a met5 wire on a channel: the gap at its left or right, or,
if its part is the outermost one in the column, a wire over the column
itself, which passes only over that part's own plates and the dummies beyond.
A channel carries one part, so no history wire crosses a plate of another
net. A half holds twelve parts but only eleven gaps, so the script searches
for a channel plan and stops with an error if there is none (a plan exists
for 10 to 12 fixed units with 10 to 13 switched ones). The wires run out
past the dummy rows to twelve met4 collection lines a half, which meet twelve
met5 trunks over the mode gates.

Mode gates
----------

Each mode gate is six legs in parallel (W=60 and W=30 in all, as in
``xschem/mode_tg.sch``), placed at the slot pitch of 3.6 um left of the
array. The gate of ch1 is nearest the array, then those of ch2 and ch3. The p
gates sit in the p half of the switch row and their n partners below them.
The four trunks of a capacitor pair (ch1p, ch1p_sw, ch1n_sw, ch1n for the
first) run over that pair's gates, between the legs' source contacts:

* a switched trunk drops through a via3 array onto two met3 straps 1.6 um
  wide, which join the sources of its gate's nfets and pfets,
* the drains run down the legs' own met2 straps to the history bus,
* the history trunk drops onto the same bus a few um away.

So the path from the switched part to the history node stays within its
gate's 22 um. We estimate its wiring at about 2.5 ohm, mostly the single via1
and via2 cuts and the 0.2 um met2 drain straps of the twelve devices, against
the gate's own 23 ohm at the slow corner. The extraction holds capacitance
only, so that resistance is not simulated.

``mode`` and ``mode_b`` are static through a wake, so they do not join the
phase stack (which has no room under the rotating row). They run in met1 at
the phase pitch just below it (27.84 um and 28.52 um from the axis), over
the mode gates alone, and their two copies are joined and labelled just left
of the gates. The planted fault ``tests/faults/layout_mode_gate_polarity.patch``
exchanges the two lines' labels, so that every mode gate's nfets hang on
``mode_b`` and its pfets on ``mode``. The kernel's LVS reports it, and its
``f3db`` row catches it in the fault check of ``signoff/kernel.toml``: in the
1 MHz mode the switched parts float and the bandwidth doubles.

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

The kernel measures 391 um by 646 um, ``kernel.area_um2`` = 2.5291e5 um2 (as
signoff prints it, run CI-4f7c9b1). Against the drawing with one part a
capacitor (345 um by 599 um), the mode gates add 43 um of width, the wider
columns 3.5 um, and the six more collection lines and the larger units
together about 21 um of height a half. The two dummy rows where the sizes meet take 42.2 um
of that height a half. DRC (KLayout and Magic) and LVS are clean in run CI-4f7c9b1.

Magic extracts the met4 of every MIM unit's top contact over the unit's own
bottom plate as wiring, since the MIM layer does not shield it in Magic's
plane order. A lone 22.21 um unit gave 46.2 fF from it in all and a lone
small unit 27.3 fF, 4.6 and 4.7 % of their values, so it raises Cs and Ch
nearly alike and leaves their ratio alone. The table gives the extracted
capacitance of each node to all other nets, units' top contacts included
(netlist ``build/signoff/kernel/netlists/kernel.spice`` of run CI-4f7c9b1):

========================= =============
node                      extracted fF
========================= =============
each of ra0 ... rb4       112.3 to 112.4
ten rotating nodes, sum   1123
ch1p                      885.2
ch1n                      898.8
ch2p                      903.0
ch2n                      933.1
ch3p                      915.4
ch3n                      949.1
ch1p_sw                   814.5
ch1n_sw                   786.4
ch2p_sw                   855.2
ch2n_sw                   790.0
ch3p_sw                   894.7
ch3n_sw                   798.4
vinp                      181.1
vinn                      180.4
mode                      94.7
mode_b                    66.8
========================= =============

A history node couples to its own switched part, which stays on the history
node in the 2 MHz mode, when the switched part is parked. The ``model``
bench's switches run counts that coupling twice when it takes the switched
part as the joined pair less the history node alone, and its check adds it
back (``doc/failures.rst``).

With the units and the switches' junctions, the ``model`` bench's block runs
(run CI-4f7c9b1) found these node totals:

========= ================== ==================== ==================== ================
corner    rotating node (pF) fixed part (pF)      switched part (pF)   large unit (pF)
========= ================== ==================== ==================== ================
tt        1.348              11.30 to 11.37       12.09 to 12.20       1.026
slow      1.501              12.59 to 12.65       13.48 to 13.58       1.154
fast      1.203              10.08 to 10.15       10.82 to 10.92       0.906
========= ================== ==================== ==================== ================

The kernel alone on the extraction (``kernel_tones`` of run CI-4f7c9b1, each
output loaded with the input capacitance of a 150 uA follower) stays inside
both modes' limits:

========= ================ ================ ===================== =====================
corner    f3db (MHz)       rejection (dB)   f3db_wide (MHz)       rejection_wide (dB)
========= ================ ================ ===================== =====================
tt        1.000            32.0             2.047                 31.9
slow      1.042            31.7             2.138                 31.6
fast      0.960            32.2             1.973                 32.0
========= ================ ================ ===================== =====================

The whole circuit on the same extraction gives 0.988, 1.034 and 0.950 MHz
in the 1 MHz mode (``tones``, run CI-4f7c9b1) and 1.943, 2.045 and 1.879 MHz
in the 2 MHz mode (``tones_wide``, ``make wide-corners``), about 1 and 5 %
below the kernel alone, since the followers' output pole near 5.3 MHz and
the ADC's sampling add to the kernel's response.

With the straight cross-swap drawn, the kernel alone gives 0.587, 0.558 and
0.611 MHz at tt, slow and fast, and with the mode gates' lines swapped
2.025, 2.112 and 1.942 MHz in the 1 MHz mode (faults
``layout_straight_cross_swap`` and ``layout_mode_gate_polarity`` of run
CI-4f7c9b1).
