Sequencer flow
==============

The wake sequencer (``rtl/sequencer.sv``) is placed and routed on sky130hd by
the stock OpenROAD-flow-scripts Makefile installed at ``$FLOW_HOME``. The
project holds only the design's own files in ``flow/sequencer/``, and ``make
seq-flow`` calls the stock Makefile with them, leaving every result, log and
report under ``build/flow/``. It then prints the figures of the ``seq_flow``
bench (``muniir/seq_flow.py``). Synthesis reads the SystemVerilog through
Yosys's built-in slang front end.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``config.mk``
     - design, floorplan, corners, repair margins and hooks
   * - ``constraint.sdc``
     - clock, derate, drivers, loads and port budgets
   * - ``post_cts.tcl``
     - the SDC read again on the built tree, then timing repair
   * - ``corners.tcl``
     - worst setup and hold path at each corner, after extraction

Corners and constraints
-----------------------

The flow repairs and reports two corners at once (``CORNERS = slow fast``).
Synthesis maps to the platform's typical library.

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty
     - why this one
   * - slow
     - ``sky130_fd_sc_hd__ss_n40C_1v60``
     - the macro's slow corner, and at 1.6 V the ss cells are slower cold than hot
   * - fast
     - ``sky130_fd_sc_hd__ff_100C_1v95``
     - the hottest ff library, and at 1.95 V the ff cells are faster hot than cold

The clock ``clk`` has a period of 6.25 ns (160 MHz) with 0.2 ns of setup and
0.05 ns of hold uncertainty. The SDC sets a timing derate of 0.95 early and
1.05 late on every cell and net delay. The platform has no derate file, so
the derate must live in the SDC, and the flow carries it through every stage
in the SDC that it writes. The outputs drive the macro's bridge inverters,
which is modelled as 60 fF on each pin. They must be valid 1.5 ns after the
clock. The inputs ``en`` and ``rst_n`` are asynchronous and only clear the
wake synchroniser, so they have a 2 ns bound and no hold check.

Port budgets count from the mean clock arrival at the registers
(``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``), which is only known once
the tree is built. For this reason the flow skips its own repair after clock
tree synthesis, and ``post_cts.tcl`` reads the SDC again, repairs setup and
hold at both corners with 0.1 ns of margin, and legalises.

Figures
-------

The bench reads each figure from the flow's own output:

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - value
   * - ``route_violations``
     - last violation count of the detailed router (``5_2_route.log``)
     - 0
   * - ``setup_slack_ns``
     - least max-path slack over both corners (``6_corners.rpt``)
     - 1.24
   * - ``hold_slack_ns``
     - least min-path slack over both corners (``6_corners.rpt``)
     - 0.10
   * - ``derate_pct``
     - ``set_timing_derate`` in the SDC that the final timing read (``read_sdc`` in ``6_report.log``)
     - 5
   * - ``leakage_fast_ua``
     - leakage of the fast corner's power table (``6_finish.rpt``) over the library's ``nom_voltage`` of 1.95 V
     - 0.549

The values come from the ``seq_flow`` bench of the clean-clone ``.ci/run``
of commit 385a7bf (OpenROAD 26Q2, Yosys 0.69), on the routed layout with
the flow's own OpenRCX extraction, with the settle of 240 cycles. Synthesis
keeps 16 flip-flops in 817 um2 of cells (``synth_stat.txt``). The leakage at
the fast library's 100 C and 1.95 V is 0.549 uA. The transistor benches
simulate the sequencer in Icarus, so their standby current does not include
this leakage.

An earlier run, at commit 37f9b23 with the settle of 320 cycles, took 1.1
minutes of wall time and 1.3 CPU minutes on two threads. Its setup was
tightest at slow on the cycle counter's carry chain (``count[0]`` to
``count[8]``) and its hold at fast between the two synchroniser flops, with
setup paths that include recovery checks and hold paths that include removal
checks. Synthesis there merged the equal registers of ``run``, ``div_en`` and
``bias_en`` into one flip-flop, which drives the three pins through their own
buffers, and the flip-flops took 0.22 uA of its 0.574 uA of leakage.
