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
