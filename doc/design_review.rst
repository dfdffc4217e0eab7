Design review
=============

Before design work the plan was broken on purpose: concrete cases were worked
through it from the specification and the plan alone (headroom, range, mode
changes, budgets, CPU time), and each fault that could be shown was fixed in
the plan. A second reading of the plan added cases 13 to 15. Each case is kept
below with the fix that the design carries and the test or run that covers it.
Where a run has not been made yet, the table says so.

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
     - Each follower output carries 20 pF of MIM, which limits its noise
       bandwidth to about 11 MHz. The noise figure counts source, kernel
       switches and follower at the 32 MHz output samples.
     - Open: ``model.nf_db`` at three corners needs the model, which is not
       built yet (listed in ``signoff/pending``).
   * - 2
     - Switch diffusion and wire on each rotating node add to Cs, and the MIM
       spreads -12 to +13 %, so with Ch = 38 units the -3 dB frequency is
       1.15 MHz at the slow corner.
     - serious
     - Ch = 42 units. The tones bench with junction areas and wire loads gives
       1.00 MHz at tt, so Ch needed no re-centring.
     - ``tones.f3db_mhz`` on the schematic with junction areas and
       ``spice/wire_loads.spice``: 1.00, 1.04 and 0.96 MHz at tt, slow and
       fast. The extracted rerun and the cap-low and cap-high crossings wait
       for the layout and are listed.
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
       13.9 uA, of which 10.7 uA leaks through the clock generator's drivers
       (stretch row, missed and listed). The sequencer's own leakage from its
       flow is still open.
   * - 5
     - The model had no effective on-time and no node capacitance, each worth
       0.6 to 1 dB at 2 MHz.
     - serious
     - The model takes both from block runs and the kernel netlist.
     - Open: the model rows are in ``signoff/pending``.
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
     - Open: ``sweep.zeq_opt`` needs the model.
   * - 8
     - The kernel alone is 6.9 to 7.4 dB band-averaged, which leaves little
       room under 9 dB.
     - minor
     - Cs between 1.7 and 2 pF is the knob, picked with the model.
     - Open: needs the model.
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
     - Each follower device is 10 x 24/1 um.
     - ``offset.offset_mv``, 30 samples at typical: mean and three sigma
       span -3.7 to +3.1 mV.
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
       6.0 and 19.2 mV at tt, slow and fast against 15 mV, missed at fast and
       listed.
   * - 15
     - In power-down the sequencer kept its clock, whose flip-flops draw tens
       of uA that the d_cosim bench cannot show.
     - serious (stretch row)
     - ``clk`` is gated by ``en`` at the macro's input, ahead of the
       sequencer and the clock generator.
     - ``benches/blocks/sequencer.sp`` prints no ``clk_on`` edge while ``en``
       is low. The sequencer's leakage from its flow is open.
