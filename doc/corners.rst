Corners, crossings and mismatch
===============================

CI judges every row at the three corners of ``signoff/muniir.limits.toml``:
tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff,
1.98 V, 85 C, res and cap low), with 30 fixed-seed mismatch samples of the
offset bench at tt. Two runs outside CI look further: the crossings of those
ranges, and more mismatch samples at slow and fast.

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
commit 2a529a3 (schematic blocks, kernel extracted from its layout) and took
15.5 CPU minutes (about 15 minutes of wall time, two benches at a time beside other runs):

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
     - 124.7
     - 155.8
     - 173.8
     - 139.9
   * - clockgen
     - clock_gap_max
     - at most 1 ns
     - 0.479
     - 0.4925
     - 0.7476
     - 0.3627
   * - clockgen
     - clock_gap_min
     - at least 0.25 ns
     - 0.457
     - 0.471
     - 0.6974
     - 0.3523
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
     - 0.02642
   * - sequencer
     - bridge_levels
     - at most 1 %
     - 4.006e-08
     - 1.477e-05
     - 4.41e-08
     - 1.917e-05
   * - sequencer
     - pin_edges
     - at most 200 ps
     - 110.6
     - 127.5
     - 165.3
     - 105.4
   * - kernel_tones
     - f3db
     - at least 0.9, at most 1.1 MHz
     - 1.041
     - 0.999
     - 1.012
     - 1.036

The follower's headroom is least at ss_rc_low (0.378 V, the same as at the
slow corner, since the follower has no resistor), and its output common mode
is highest at cold_high (1.37 V, 0.62 V of headroom at 1.98 V). The kernel's
-3 dB frequency moves less with the passives than with the transistors: 1.012
and 1.036 MHz at ss_rc_low and ff_rc_high, against 1.056 and 0.988 MHz at slow
and fast.


Mismatch at slow and fast
-------------------------

Command: ``make mismatch``, which runs ``signoff sim signoff/muniir.toml
offset --corner slow --samples 30 -j 4`` and the same at fast (fixed seeds
1 to 30, the whole circuit with the kernel extracted from its layout), then
``python3 -m muniir.mismatch build/mismatch``. It was run once, at commit
2a529a3, on four workers beside other runs: 184.2 CPU minutes at slow and
165.7 at fast (6.1 and 5.5 a sample), about 95 minutes of wall time.

======== ======== ========= ========== =========== =========== =====================
corner   samples  mean mV   sigma mV   mean - 3s   mean + 3s   extreme samples (mV)
======== ======== ========= ========== =========== =========== =====================
slow     30       0.027     0.712      -2.111      +2.164      -1.372 and +1.741
fast     30       0.028     0.721      -2.134      +2.191      -1.401 and +1.763
======== ======== ========= ========== =========== =========== =====================

Sigma is the sample standard deviation of the 30 offsets. Against the
offset row's -6 to 6 mV, which the specification asks for at typical only,
both corners keep a margin of about 3.8 mV. CI keeps its 30 samples at tt
(README).
