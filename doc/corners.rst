Corners, crossings and mismatch
===============================

CI judges every row at the three corners of ``signoff/muniir.limits.toml``:
tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff,
1.98 V, 85 C, res and cap low), with 30 fixed-seed mismatch samples of the
offset bench at tt. Three runs outside CI look further: the 2 MHz mode's
whole-filter decks at the three corners, the crossings of those ranges, and
more mismatch samples at slow and fast.


The 2 MHz mode's whole filter
-----------------------------

Command: ``make wide-corners``, which runs ``signoff sim wide/wide.toml
tones_wide wake_wide`` at tt, slow and fast. ``wide/wide.toml`` includes
the project's own configuration and adds the two decks and their five rows.
Two decks at three corners cost about 16 CPU minutes a corner at the whole
filter's 1.8 CPU minutes a microsecond, and even at tt alone they would put
CI over its 100 minutes on two cores, so CI holds the mode with the kernel
alone (``kernel f3db_wide``) and the model (``model_f3db_wide``,
``model_rejection_wide``, ``noise_figure_wide`` and the ``model_gain_wide``
rows) at every corner.

The runs below, run wide-6ebe2a0, were made with the design of commit
6ebe2a0 (the kernel of 10 fixed and 11 switched history units of 22.5 um, the
divider with its 20 uA keeper and the tap switch on the precharge leg), the
whole circuit with the kernel extracted from its layout. They ran as the
three commands of ``make wide-corners``, started together, so six runs
shared the machine.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - f3db_wide (MHz)
     - 1.8 to 2.2
     - 1.944
     - 2.046
     - 1.880
   * - rejection_wide, 500 kHz over 10 MHz (dB)
     - at least 30
     - 39.7
     - 38.9
     - 39.6
   * - settling_wide, 3 us after enable (%)
     - at most 1
     - 0.0014
     - 0.0043
     - 0.0012
   * - thd_wide at 1 MHz (dBc)
     - at most -50
     - -59.7
     - -54.3
     - -63.8
   * - thd_wide_input, on the pins (mVpp)
     - at least 300
     - 337.2
     - 324.0
     - 355.8
   * - active power while filtering, printed (mW)
     -
     - 1.22
     - 1.00
     - 1.48

Every row is met at every corner. The least margin is ``thd_wide`` at slow,
4.3 dB, which the third harmonic sets: at tt the harmonics are -91.1, -59.8,
-96.3 and -78.5 dBc (second to fifth). The -3 dB frequency keeps 0.08 MHz
to its lower limit at fast, and the kernel alone keeps 0.06 MHz to its upper
limit at slow (README).

The crossings and the mismatch runs below were made before the 2 MHz mode,
with one history capacitor of 22 units of 22.21 um a node and no mode gates,
and have not been repeated on the split history.

Crossings
---------

Command: ``make crossings`` (``muniir/crossings.py``). It runs each block's
shortest bench once at four crossings of the corner ranges, through the
configurations ``crossings/muniir.toml`` and ``crossings/kernel.toml``, which
include the project's own configurations and add the crossings of
``crossings/corners.toml``:

================ ============================================ =========================
crossing         process, supply, temperature, passives       why
================ ============================================ =========================
cold_high        ss, 1.98 V, -40 C, res and cap high          slow and cold at high supply
hot_low          ff, 1.62 V, 85 C, res and cap low            fast and hot at low supply
ss_rc_low        ss, 1.62 V, -40 C, res and cap low           slow transistors, fast passives
ff_rc_high       ff, 1.98 V, 85 C, res and cap high           fast transistors, slow passives
================ ============================================ =========================

The benches are the block benches of ``signoff/muniir.toml`` (``clockgen``,
``follower``, ``divider``, ``sequencer``) and the kernel-alone bench
``kernel_tones`` of ``signoff/kernel.toml`` on the extracted kernel, whose
phase gaps, edges and follower load at each crossing come from the
``clockgen`` and ``follower`` benches at that crossing
(``muniir/kernel_tones.py``). Each row is judged against its own limit; the
table is written to ``build/crossings/table.rst``.

Every row holds at every crossing. The run below was made with the design of
commit 6da797e (schematic blocks, kernel extracted from its layout, the
clock generator sized for the extracted phase lines, the follower at 150 uA
and the 240-cycle settle) and took 13.9 CPU minutes, two benches at a time
beside the mismatch runs:

.. list-table::
   :header-rows: 1

   * - bench
     - row
     - limit
     - cold_high
     - hot_low
     - ss_rc_low
     - ff_rc_high
   * - clockgen
     - clock_edges
     - at most 200 ps
     - 133.8
     - 173.5
     - 172.3
     - 149.1
   * - clockgen
     - clock_gap_max
     - at most 1 ns
     - 0.4769
     - 0.52
     - 0.7411
     - 0.387
   * - clockgen
     - clock_gap_min
     - at least 0.25 ns
     - 0.4451
     - 0.4901
     - 0.6868
     - 0.366
   * - clockgen
     - clock_reopened
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - follower
     - follower_gain
     - at least 0.9
     - 0.9669
     - 0.9626
     - 0.9648
     - 0.9619
   * - follower
     - follower_hd3
     - at most -60 dBc
     - -92.62
     - -99.26
     - -86.01
     - -93.74
   * - follower
     - follower_headroom
     - at least 0.3 V
     - 0.6151
     - 0.7543
     - 0.3778
     - 0.9922
   * - divider
     - divider_vcm
     - at least -1, at most 1 %
     - -0.2485
     - -0.1041
     - -0.6405
     - 0.02643
   * - sequencer
     - bridge_levels
     - at most 1 %
     - 7.311e-07
     - 1.477e-05
     - 3.91e-06
     - 1.917e-05
   * - sequencer
     - pin_edges
     - at most 200 ps
     - 120.6
     - 137.6
     - 179.8
     - 113.4
   * - kernel_tones
     - f3db
     - at least 0.9, at most 1.1 MHz
     - 1.022
     - 0.9786
     - 0.998
     - 1.015

The follower's headroom is least at ss_rc_low (0.378 V, the same as at the
slow corner, since the follower has no resistor), and its output common mode
is highest at cold_high (1.37 V, 0.62 V of headroom at 1.98 V). The clock
edges are slowest at hot_low (173.5 ps), where the phase drivers run at
1.62 V and 85 C, and the gap is widest at ss_rc_low (0.741 ns), as at slow.
The kernel's -3 dB frequency moves less with the passives than with the
transistors: 0.998 and 1.015 MHz at ss_rc_low and ff_rc_high, against 1.041
and 0.967 MHz at slow and fast.

The divider was changed at commit 6ebe2a0 (a 20 uA keeper and a tap switch on
the precharge leg). Its bench alone at the four crossings, run
crossings-divider-6ebe2a0 (``signoff sim crossings/muniir.toml divider`` at
the four crossings), gives ``divider_vcm`` -0.065, -0.026, -0.166 and
+0.007 % at cold_high, hot_low, ss_rc_low and ff_rc_high.


Mismatch at slow and fast
-------------------------

Command: ``make mismatch``, which runs ``signoff sim signoff/muniir.toml
offset --corner slow --samples 30 -j 4`` and the same at fast (fixed seeds
1 to 30, the whole circuit with the kernel extracted from its layout), then
``python3 -m muniir.mismatch build/mismatch``. It was run once, at commit
14a5c44 (the design of the crossings above), on four workers beside the
crossings: 90.1 CPU minutes at slow and 65.6 at fast (3.0 and 2.2 a sample),
about 60 minutes of wall time. Each sample is 1.0 us of the offset bench, the
mean taken over two periods of the cross-swap ripple from 0.875 us.

======== ======== ========= ========== =========== =========== =====================
corner   samples  mean mV   sigma mV   mean - 3s   mean + 3s   extreme samples (mV)
======== ======== ========= ========== =========== =========== =====================
slow     30       -0.126    0.516      -1.674      +1.423      -1.092 and +0.810
fast     30       -0.122    0.511      -1.654      +1.411      -1.039 and +0.863
======== ======== ========= ========== =========== =========== =====================

Sigma is the sample standard deviation of the 30 offsets. Against the
offset row's -6 to 6 mV, which the specification asks for at typical only,
both corners keep a margin of about 4.3 mV. The run at commit 2a529a3, with
the kernel of 2 pF rotating nodes and 42 history units, gave a sigma of 0.71
and 0.72 mV; which change of the design took it to 0.52 mV was not isolated.
CI keeps its 30 samples at tt (README).
