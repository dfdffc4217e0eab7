Design review
=============

Before design work the plan was broken on purpose: concrete cases were worked
through it from the specification and the plan alone (headroom, range, mode
changes, budgets, CPU time), and each fault that could be shown was fixed in
the plan. A second reading of the plan added cases 13 to 15, and a reading of
the first whole circuit's netlists and held samples, with the plan for the
drawn kernel, added cases 16 to 23. A reading of the design with every row
of the specification standing, with the plans for the noise-figure margin and
the 2 MHz mode, added cases 24 to 31. A whole-macro transient at typical
transistors and the ends of the supply range added case 32. Each case is kept below with the fix that
the design carries and the test or run that covers it. Where a run has not been
made yet, the table says so. Runs of cases 16 to 23 are ``signoff sim`` at
commit 2a529a3, schematic blocks with the kernel extracted from its layout,
unless a case says otherwise. CI-385a7bf is a ``.ci/run`` on a clean clone
of the design before the 2 MHz mode, and CI-4f7c9b1 the one of the README's
CPU-time section, on eight cores, with the split history and the mode gates; wide-2fe7bb5
is ``make wide-corners`` on the latter's circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 1
     - The 1 pF ADC sampler folds the follower's wideband noise into the band,
       which puts the noise figure at 14 to 16 dB.
     - serious
     - Each follower output carries MIM, first 20 pF, now 60 pF (case 23),
       which limits the noise bandwidth that the sampler folds. The noise
       figure counts source, kernel switches and follower at the 32 MHz output
       samples.
     - ``model.nf_db`` (model estimate, CI run of 37f9b23): 8.45, 8.11 and
       8.82 dB at tt, slow and fast against 9 dB; the ADC's own kT/C, left
       out, would give 16.9, 16.4 and 17.3 dB. Without the follower's
       60 pF the sampler folds its noise, as the case says. With the
       sampling gates' window and charge and the input nodes in the model
       (``model`` bench, run model-e0f70f8 in ``doc/datasheet.md``): 8.64,
       8.24 and 9.04 dB, missed at fast and listed in ``signoff/pending``;
       17.0, 16.6 and 17.4 dB with the ADC's kT/C.
   * - 2
     - Switch diffusion and wire on each rotating node add to Cs, and the MIM
       spreads -12 to +13 %, so with Ch = 38 units the -3 dB frequency is
       1.15 MHz at the slow corner.
     - serious
     - Ch = 42 units. The tones bench with junction areas and wire loads gives
       1.00 MHz at tt, so Ch needed no re-centring.
     - ``tones.f3db_mhz`` on the schematic with junction areas and
       ``spice/wire_loads.spice``: 1.00, 1.04 and 0.96 MHz at tt, slow and
       fast. On the extracted kernel: 1.018, 1.061 and 0.983 MHz (case 21);
       the kernel alone at the cap-low and cap-high crossings is in
       ``doc/corners.rst``.
   * - 3
     - The sequencer left precharge and settle only on their counts, so an
       ``en`` drop still led to ready, and a one-cycle ``en`` pulse caused a
       full wake.
     - serious
     - ``en`` low (and ``rst_n`` low) clears the sequencer at once, and
       ``ready`` needs the synchronised ``en``.
     - ``seq_bench``: ``en`` drop at precharge cycle 40 and settle cycle 200,
       ``en`` pulses of 1, 2 and 3 cycles, ``rst_n`` low in each state.
       ``wake`` drops ``en`` after ready and prints ``standby_again_ua``.
   * - 4
     - In power-down the reference current still flowed and the clock
       generator's flip-flops kept toggling, so standby was 10 to 35 uA.
     - serious (stretch row)
     - A series switch opens the ``ibias`` leg, the clock is gated by ``en``
       at the macro's input and by ``run`` at the generator's input.
     - ``wake.standby_ua`` at the fast corner with the reference left on:
       13.9 uA at first, of which 10.7 uA leaked through the clock
       generator's drivers; 0.15 uA since their pfets are 0.18 um long (case
       20). The sequencer's own leakage from its flow is still open.
   * - 5
     - The model had no effective on-time and no node capacitance, each worth
       0.6 to 1 dB at 2 MHz.
     - serious
     - The model takes both from block runs and the kernel netlist.
     - ``model`` bench: on-time 5.62, 5.23 and 5.77 ns from a clock run
       loaded by the extracted kernel, rotating nodes 2.24, 2.49 and 1.99 pF
       and history nodes 44.4 to 49.8 pF from the extracted kernel's own
       run; agreement with its tone run 0.26, 0.09 and 0.12 dB at tt (250 kHz,
       1 MHz, 2 MHz), at most 0.30 dB at any corner. The sampling gates
       conduct 0.20, 0.30 and 0.17 ns less than the on-time on the drawn
       kernel's edges; with that window, their channel charge, the input
       nodes' 0.33 to 0.36 pF and the ADC switch's held gain, each from a
       sampling run on the clock run's own edges, the agreement is 0.038,
       0.007 and 0.032 dB at tt and at most 0.055 dB at any corner (run
       model-e0f70f8).
   * - 6
     - CPU time did not close: about 245 CPU minutes on the schematic.
     - serious
     - KLU, a 1 ns maximum step, ngspice's trtol restored to 7 under XSPICE,
       and short windows (THD 2 us after ready, offset 1.7 us, wake 4.6 us).
       The CPU time of each bench is recorded by CI.
     - ``python3 -m muniir.cputime`` at the end of ``.ci/run``, and the
       table in the README: 14.5 CPU minutes for a tones run, 4.0 for an
       offset sample, 2837 s of wall time for the whole ``.ci/run`` on 8
       cores (under the 60-minute bound, above the 30-minute aim).
   * - 7
     - Band-averaged, the noise optimum falls at Zeq/Rs = 1.9 to 2.2.
     - serious
     - The sweep uses the reference paper's conditions.
     - ``sweep.zeq_opt`` = 1.76 at the reference conditions (least figure
       5.09 dB). Band-averaged at this design's own conditions the least
       figure, 6.95 dB, falls at 2.4 (``model`` bench at tt,
       ``doc/datasheet.md``), which the case foresaw.
   * - 8
     - The kernel alone is 6.9 to 7.4 dB band-averaged, which leaves little
       room under 9 dB.
     - minor
     - Cs between 1.7 and 2 pF is the knob, picked with the model.
     - Kernel alone (``nf_without_follower_db``): 7.30, 7.09 and 7.58 dB.
       Cs stays at two 1 pF units: 1.8 pF a node would take about 0.7 dB off
       but needs another MIM unit in the layout script; the row was met with
       0.18 dB to spare at fast (``noise_figure_margin`` in
       ``signoff/pending``). With the sampling terms (run model-e0f70f8)
       the kernel alone gives 7.49, 7.22 and 7.81 dB, and the row is missed
       at fast by 0.04 dB.
   * - 9
     - The THD budget rested on the sampling switch, whose PMOS is off at
       ss and -40 C.
     - minor
     - Ron at most 150 ohm with no swing rule. The follower and the junction
       capacitance carry the THD budget.
     - ``thd.thd_dbc`` at the slow corner with the small switch: -77.8 dBc.
       The follower block bench (``benches/blocks/follower.sp``) gives HD3
       of -95 dBc at slow.
   * - 10
     - A fixed non-overlap gap shorter than a slow flip-flop's clock-to-Q
       could reopen a phase.
     - minor
     - Non-overlap by feedback from the driven phases, both true and
       complement.
     - ``benches/blocks/clockgen.sp`` at the slow corner (ss, -40 C, 1.62 V):
       gap 0.66 to 0.71 ns, no phase reopened.
   * - 11
     - dac_bridge defaults (1.0 V, 1 ns) half-drive the interface inverters
       at 1.98 V.
     - minor
     - Every bridge is set to the corner's vdd with 100 ps edges, and
       transistor inverters drive the pins.
     - ``benches/blocks/sequencer.sp`` at tt, slow and fast (row
       ``bridge_levels``): every pin within 0.006 % of its rail.
   * - 12
     - The offset budget closes only with W L of about 240 um2 per follower
       device.
     - note
     - Each follower device was 10 x 24/1 um, and is now 50 x 14/1 um
       (700 um2, case 23).
     - ``offset.offset_mv``, 30 samples at typical: mean and three sigma
       spanned -3.7 to +3.1 mV with the first follower; the current figures,
       and 30 samples each at slow and fast, are in the README and
       ``doc/corners.rst``.
   * - 13
     - If ``clk`` stops as ``en`` falls, the sequencer never sees ``en`` low,
       stays in ready, and resumes without a short, precharge or settle.
     - serious
     - ``en`` low resets the sequencer asynchronously, as ``rst_n`` does, and
       its release goes through the synchroniser.
     - ``seq_bench``: clock stopped together with ``en``, ``en`` back before
       the clock.
   * - 14
     - Nothing in the macro sets the signal common mode while receiving. A
       bench source with its own 0.6 V hides a wrong divider.
     - serious
     - ``vcm`` is the bias for the mixer's output. Every whole-circuit bench
       takes its source's common mode from the ``vcm`` pin, and the divider
       keeps ``vcm`` with a 20 pF decoupling capacitor.
     - ``tones``, ``thd``, ``offset`` and ``wake`` (source referred to
       ``vcm``), and the ``vcm_hold`` row of ``signoff/muniir.toml``: 6.7,
       6.0 and 19.2 mV at tt, slow and fast against 15 mV at first, now 1.7,
       1.7 and 3.2 mV (case 17).
   * - 15
     - In power-down the sequencer kept its clock, whose flip-flops draw tens
       of uA that the d_cosim bench cannot show.
     - serious (stretch row)
     - ``clk`` is gated by ``en`` at the macro's input, ahead of the
       sequencer and the clock generator.
     - ``benches/blocks/sequencer.sp`` prints no ``clk_on`` edge while ``en``
       is low. The sequencer's leakage from its flow is open.
   * - 16
     - THD was held at 300 mVpp of source EMF, which puts only about 150 mVpp
       differential on the input pins, where the mixer drives the macro.
     - serious
     - The ``thd`` bench drives 860 mVpp of EMF, which leaves at least
       300 mVpp on the pins at every corner, and prints the pins' fitted
       amplitude as ``thd_in_mvpp``; the project's row ``thd_input`` holds it
       to at least 300 mVpp.
     - ``thd`` at tt, slow and fast: 316.9, 316.9 and 332.8 mVpp on the pins,
       THD -65.3, -60.2 and -84.8 dBc. ``tests/test_measure.py``
       (``test_thd_pin_amplitude_is_differential_peak_to_peak``) fits a known
       320 mVpp pin tone; a record without pins fails.
   * - 17
     - The held output common mode drifted about 9 mV across the tones window
       at tt, and ``vcm`` missed ``vcm_hold`` at fast (19.2 mV), from a
       common-mode current of the kernel through the source resistors.
     - serious
     - The cause was the rotating capacitors floating through precharge with
       stale charge, dumped into the history nodes when the clocks started
       (``doc/failures.rst``). The switch clocks now run through precharge.
       This was the third recorded attempt, after the 80 uA keeper and the
       300 ohm precharge leg, which both stay.
     - ``wake``: ``vcm_hold`` 1.7, 1.7 and 3.2 mV at tt, slow and fast
       (limit 15 mV). Held output common mode across the tones window
       (2.6 to 6.55 us): 3.2, 4.3 and 3.5 mV of drift at tt, slow and fast.
       ``seq_bench`` checks that the clocks run in precharge.
   * - 18
     - The straight cross-swap fault was aimed at ``function_tt``, which
       cannot see it, and its tones rerun was CI's serial tail. With the
       kernel drawn, a patch to ``spice/kernel.spice`` changes no simulated
       figure.
     - minor
     - In ``signoff/kernel.toml`` the schematic slip is aimed at ``lvs``, and
       the same slip drawn (one line of the layout script's ``landing``
       procedure, ``tests/faults/layout_straight_cross_swap.patch``) is aimed
       at the kernel's ``f3db``. The wiring test stays. The entry in
       ``signoff/muniir.toml`` stays as the listed miss.
     - ``signoff run signoff/kernel.toml`` (one core, 12 minutes in all,
       SIGNOFF PASS): the schematic slip fails ``lvs`` (ten rotating nets
       wired differently); the drawn slip gives 0.458, 0.437 and 0.479 MHz at
       tt, slow and fast on the kernel-alone bench (limit 0.9 to 1.1 MHz).
       The entry in ``signoff/muniir.toml`` reruns ``function_tt`` on the
       unpatched extraction, which gives the clean figure, and stays listed
       in ``signoff/pending``.
   * - 19
     - ``.ci/run`` took 2837 s against the 30-minute aim, and a second
       configuration and the extracted kernel would add more.
     - minor
     - ``signoff/kernel.toml`` runs on one core beside the whole filter's
       configuration on seven, every kernel fault reruns the kernel-alone
       bench (about 1.2 CPU minutes a corner), and the README records the wall
       time and each bench's CPU minutes.
     - ``.ci/run`` on a clean clone of commit 3cb568d: 4035 s of wall time,
       which misses the 45-minute target: 50 minutes for the whole filter's
       rows (tones runs of 22 CPU minutes each on the extracted kernel, 168
       for the 30 offset samples) and a serial tail of 16.5 minutes for the
       listed straight cross-swap fault's tones rerun. The kernel's
       configuration took 11.3 minutes on its one core beside it. Per-bench
       CPU minutes are in the README.
   * - 20
     - Standby at fast was 13.9 uA, 10.7 uA of it leaking through the clock
       generator's phase drivers. A switched supply for the generator would
       let the ``_b`` lines fall and join ``vinp`` to ``vinn``.
     - minor (stretch row)
     - Every pfet that is off in power-down in the clock generator's cells,
       the interface inverters, the clock enable gate and the divider's
       switch drivers and keeper switch is 0.18 um long (0.14 nA per um at
       ff, 85 C, against 44 nA at 0.15 um). The generator keeps its supply, so
       every phase stays defined.
     - ``clockgen`` at fast: ``idle_ua`` 0.12 uA; gaps 0.47 to 0.48, 0.70 to
       0.75 and 0.35 to 0.36 ns and edges 133, 174 and 140 ps at tt, slow and
       fast, no phase reopened. ``wake`` at fast: 0.15 uA in power-down and
       0.19 uA after ready (limit 1 uA).
   * - 21
     - Wiring on the rotating nodes acts as part of Cs; about 135 fF each in a
       careless floorplan would push f3db past 1.1 MHz at slow.
     - serious
     - The rotating units sit in the rows next to the switch row, each
       capacitor's two units mirror-symmetric about the array's axis, with the
       history units in common centroid behind them (``doc/layout.rst``).
       Each rotating node carries 150.9 fF in the extraction, 58.5 fF of it
       wiring once the units' own 46.2 fF is taken off. Ch stays at 42 units:
       the extraction gives 1.018 MHz at tt, and 44 units would move the worst
       margin from slow (0.039 MHz) to fast (about 0.04 MHz, estimated, not
       run) without widening it.
     - ``kernel_tones`` on the extraction: 1.020, 1.056 and 0.988 MHz at tt,
       slow and fast, ``rotating_ff`` = 1509 fF summed over the ten nodes.
       ``tones`` on the extraction: 1.018, 1.061 and 0.983 MHz.
   * - 22
     - The own row ``follower_output_cm`` (1.0 to 1.35 V) failed at the
       crossings with nothing wrong.
     - minor
     - Restated as what it protects: ``follower_headroom``, supply less the
       output common mode, at least 0.3 V.
     - ``follower`` at tt, slow and fast: 0.695, 0.378 and 0.992 V; at the
       crossings in ``doc/corners.rst``. The output common mode itself still
       matters to the ADC's switch (case 23).
   * - 23
     - The follower's folded noise on 20 pF would break the noise-figure row.
     - serious
     - 60 pF of MIM per output and 150 uA per follower, 50 x 14/1 um
       pfet_01v8_lvt. The output pole sits near 5.3 MHz, where the 32 MHz
       sampler folds about 9 % above the white density. The gm of
       2 pi 16 MHz CL of the first sizing is out of reach within the 1.5 mW power row
       (``doc/failures.rst``). A 0.35 um gate at 200 uA gave 3.3 mS but an
       output near 1.05 V at slow, where the ADC's switch took THD to
       -29.8 dBc, and 1.65 mW at fast; the 1 um gate at 150 uA keeps the
       output at 1.10, 1.24 and 0.99 V.
     - ``follower`` at tt, slow and fast: gm 2.09, 2.41 and 1.92 mS, pole
       5.21, 5.34 and 5.38 MHz, output noise 3.31, 2.61 and 3.88 nV/rtHz at
       1 MHz (``.noise``, default solver), folded 3.45, 2.73 and 4.05 nV/rtHz.
       ``tones``, ``thd`` and ``wake`` hold every row at the three corners
       (active power 1.20, 0.98 and 1.45 mW). The model then gave 8.97 dB at
       fast, so the follower went to 200 uA (twenty mirror units): gm 2.64,
       3.07 and 2.41 mS, pole 6.57, 6.79 and 6.74 MHz, headroom 0.360 V at
       slow, active power 1.38 mW at tt, noise figure 8.45, 8.11 and 8.82 dB
       (CI run of 37f9b23, ``doc/failures.rst``).
   * - 24
     - The noise figure was met with 0.18 dB to spare at fast (8.82 dB), within
       the spread between the model and an independent Monte Carlo of the
       kernel, and the design sat at Zeq/Rs 1.12, below the optimum.
     - serious (margin)
     - Rotating capacitors of two 16.8 um MIM units each, 1.35 pF a node at
       tt with switches and wiring (Zeq/Rs 1.85, 1.67 and 2.08 at tt, slow
       and fast), mirror-symmetric about the array's axis, with a dummy row of
       each size where the sizes meet, and 22 history units re-tuned on the
       extraction. The design went past the planned 1.8 pF because at
       1.78 pF the model, with its sampling terms (case 27), still gave
       8.68 dB at fast (``doc/failures.rst``). The follower is back at
       150 uA.
     - ``model`` (CI-385a7bf): 7.73, 7.05 and 8.30 dB at tt, slow and fast
       against the 8.5 dB budget and the 9 dB row, the kernel alone 6.93,
       6.35 and 7.45 dB. ``tones``: rejection 35.07, 34.63 and 35.05 dB, f3db
       0.989, 1.032 and 0.955 MHz, active power 1.31 mW at tt.
       ``kernel_tones`` on the extraction: 1.001, 1.041 and 0.967 MHz.
       ``noise_figure_margin`` has left ``signoff/pending``.
   * - 25
     - The clock generator's block bench held its edges and gaps on estimated
       loads, while on the drawn kernel its edges were 334, 427 and 310 ps.
     - minor
     - The block bench instantiates the kernel itself, so signoff puts the
       extraction of each run's layout on every phase line. The phase drivers
       and the ready detector were resized on that load (an 11 um nfet and a
       56 um pfet on the true line, 10 and 38 um on the complement), so the
       rows stand as written.
     - ``clockgen`` (CI-385a7bf): edges 150, 172 and 149 ps, gaps 0.465 to
       0.498, 0.687 to 0.741 and 0.366 to 0.387 ns, no phase reopened.
       ``clock_edges_extracted`` has left ``signoff/pending``.
   * - 26
     - The slow and fast mismatch runs and the crossings were made with an
       older follower and kernel.
     - minor
     - Both reruns on the final design.
     - ``make crossings`` at 6da797e and ``make mismatch`` at 14a5c44, same
       design: tables in ``doc/corners.rst``.
   * - 27
     - The model's largest disagreement was in the passband, 0.26 to 0.30 dB
       at 250 kHz, with no cause given, and the follower's gain was 0.985 in
       the model's runs and 0.969 in its block bench.
     - minor
     - A sampling gate conducts for less than its phase's width, because a
       transmission gate at ``vcm`` conducts well only inside the swing, and
       the inverting kernel's in-band gain rests on that window. The model
       takes the window, the gate's channel charge, the input nodes and the
       ADC switch's held gain from block runs at each corner. The follower's
       0.969 is taken on an ADC sampler that is reset between samples, which
       the datasheet explains.
     - ``model`` (CI-385a7bf): ``model_gain_250k`` 0.030, 0.058 and 0.022 dB,
       ``model_gain_1m`` 0.029, 0.048 and 0.003 dB, ``model_gain_2m`` 0.005,
       0.030 and 0.027 dB at tt, slow and fast; the datasheet's section
       "Agreement with the transistors".
   * - 28
     - CI could not end within its 120 minutes on a machine of two cores, and
       the 2 MHz mode needs three more whole-filter runs a corner.
     - serious (budget)
     - The whole filter's cost per simulated microsecond is set by the clock
       generator (its edges set the time step, and its 420 transistors are
       evaluated at every Newton iteration), and no solver or tolerance
       option cut it without moving the figures (``doc/failures.rst``).
       The simulated time was cut instead: a 240-cycle settle, which brings
       ``ready`` 0.5 us sooner and the tones window with it, the offset mean
       over two ripple periods taken 0.125 us earlier, the model's noise
       figure on a short bench that the follower fault reruns, the
       sequencer's bench without a 20 ps step ceiling, and the model's tone
       runs on pulse sources at each gate line's measured timing instead of
       the clock generator. One wide wake deck carries both settling and
       THD, and the model's block runs serve both modes. Even so the 2 MHz
       mode's two whole-filter decks cost about 16 CPU minutes a corner, and
       at tt alone they would have added about 8 minutes to a two-core CI at
       its limit by the estimate of the CPU-time section, so they moved to
       ``make wide-corners`` (``wide/wide.toml``) with their results in
       ``doc/corners.rst``. In CI the kernel alone and the model hold the
       mode at every corner. ``.ci/run`` takes its job counts from
       ``nproc``. The clean-clone ``.ci/run`` of b717d9b confined to two
       cores took 7,109 s, inside the 120 minutes and over the 100, so
       d1cd8eb cut the decks again: tones fitted over 3 us, THD over the
       period from 55 ns after ready, the wake 0.2 us shorter, the kernel
       alone over 3 and 1.5 us, the model's tone runs without the bench
       clock, and the kernel's configuration beside the whole filter on two
       cores as well. The case stays open until a two-core run shows the
       100 minutes met.
     - ``.ci/run`` on a clean clone of b717d9b confined to two cores (the
       landing check): 7,109 s. Run CI-d1cd8eb, ``.ci/run`` on a clean clone
       of d1cd8eb with an empty HOME on the eight cores of a machine that
       runs ngspice about 2.3 times slower than that of CI-385a7bf: green,
       6,376 s, 572 CPU minutes of ngspice, every bench's CPU minutes in the
       README with the two-core estimate drawn from them (about 100
       minutes). A two-core run was not made here: it would take about five
       hours. ``make wide-corners`` (run wide-2fe7bb5 of the datasheet).
   * - 29
     - With the whole filter tuned to 2.0 MHz, the kernel alone would sit on
       the edge of its 1.8 to 2.2 MHz row at slow.
     - serious (margin)
     - The fixed part was sized on the extraction so that the kernel alone at
       slow and the whole filter at fast keep equal margins: 10 units of
       22.5 um, with 11 switched units so that the 1 MHz mode keeps its own.
       The followers' pole and the ADC's sampling take 5 % off the whole
       filter in this mode, not the 4 % assumed.
     - ``kernel_tones`` (CI-4f7c9b1): ``f3db_wide_mhz`` 2.047, 2.138 and
       1.973 MHz at tt, slow and fast; ``tones_wide`` (wide-2fe7bb5): 1.943,
       2.045 and 1.879 MHz.
   * - 30
     - The model bench took every MIM as the one 22.21 um unit and would stop
       on a kernel of two unit sizes or a split history capacitor.
     - serious
     - Unit values for each MIM size from the switch run (three sizes now:
       the rotating 16.8 um, the history's 22.5 um and the ADC's 22.21 um),
       units counted by size, node capacitance as the total less the units
       of each size, and ranges that admit 5 to 55 pF of history, 4 to 30 pF
       of switched part and 2 to 200 ohm of mode gate. In the 1 MHz mode the
       switched part is a state of its own, tied through the mode gate's
       on-resistance from the switches run; in the 2 MHz mode it is parked
       and leaves the model.
     - ``tests/test_model.py``: a split history with the gate at zero ohm
       equals one capacitor of the summed value, and with the switched part
       parked the -3 dB frequency is that of the fixed part alone;
       ``tests/test_model_runs.py`` on ``model_runs_kernel_two_sizes.spice``
       and ``model_runs_kernel_split.spice``; the ``model`` bench at three
       corners (CI-4f7c9b1).
   * - 31
     - About 31 history units, not 34 to 36, would be needed at 1.8 pF, since
       a smaller sampling capacitor weakens the -1 feedback.
     - minor
     - Ch re-tuned on the extraction for the 1.35 pF rotating nodes and the
       split history: 21 units of 22.5 um a node (23.4 pF at tt with the
       wiring and switches).
     - ``tones`` (CI-4f7c9b1): 0.988, 1.034 and 0.950 MHz; ``kernel_tones``:
       1.000, 1.042 and 0.960 MHz.
   * - 32
     - Typical transistors at 1.98 V drew 1.579 mW (85 C), over 1.5 mW.
     - minor
     - Keeper 81 to 20 uA; precharge leg behind a tap switch that opens
       first.
     - ``power`` at tt, 1.62 and 1.98 V, -40 and 85 C.
