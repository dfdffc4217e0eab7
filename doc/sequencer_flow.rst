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

Bandwidth pin
-------------

The filter has a 1 MHz and a 2 MHz channel. In the 2 MHz mode the switched
part of each history capacitor is cut off by its mode gate, and the
sequencer decides when that happens.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``bw``
     - input
     - low for the 1 MHz channel, high for the 2 MHz channel
   * - ``wide``
     - output
     - high from the end of precharge until power-down in a wake that started with ``bw`` high

``bw`` is taken into the register ``bw_held`` on the clock edge that moves
the sequencer from power-down into precharge, and on no other edge. ``wide``
is loaded from the next state like the other outputs, so it rises on the
edge that ends precharge, the same edge on which ``pre`` falls, and never
glitches. A low ``en`` or ``rst_n`` clears ``wide`` and ``bw_held`` at once,
without a clock, and the next wake reads ``bw`` afresh. A change of ``bw``
while the filter is awake therefore acts only at the next wake. For example,
a radio that raises ``bw`` in the middle of a receive slot keeps the 1 MHz
channel, with ``ready`` high and the mode gates still, until it lowers
``en`` and wakes the filter again.

The interface in ``spice/sequencer.spice`` drives ``wide`` and its
complement ``mode`` onto the six mode gates. ``mode`` stays high through
every precharge, so the switched parts are precharged to vcm with the rest
of the history in each wake. A part that was parked in the 2 MHz mode keeps
whatever charge it had when its gate turned off, and the precharge clears
that charge before a later wake in the 1 MHz mode joins the part to the
history again.

The sequencer block bench (``signoff sim signoff/muniir.toml sequencer
--corner tt`` on commit f638e5c) holds ``bw`` high and loads each line with
the six mode gates. There ``wide`` crosses half the supply 306 ps after the
clock edge that ends precharge, against 196 ps for ``pre`` on the same edge,
with a 10-90 % rise of 216 ps, and ``mode`` falls in 248 ps.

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
wake synchroniser, so they have a 2 ns bound and no hold check. ``bw`` is
asynchronous too and has the same bound and no hold check. A sample of
``bw`` that goes metastable has the 40 precharge cycles to resolve, because
``bw_held`` is not read before precharge ends.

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
     - 0.19
   * - ``hold_slack_ns``
     - least min-path slack over both corners (``6_corners.rpt``)
     - 0.09
   * - ``derate_pct``
     - ``set_timing_derate`` in the SDC that the final timing read (``read_sdc`` in ``6_report.log``)
     - 5
   * - ``leakage_fast_ua``
     - leakage of the fast corner's power table (``6_finish.rpt``) over the library's ``nom_voltage`` of 1.95 V
     - 0.615

The values come from ``make seq-flow FLOW_CORES=1`` on commit 3751cd0
(OpenROAD 26Q2, Yosys 0.69), on the routed layout with the flow's own
OpenRCX extraction, with the settle of 240 cycles and the ``bw`` pin. The
run took 2.9 minutes of wall time and 174 CPU seconds on one core.
Synthesis keeps 19 flip-flops in 885 um2 of cells (``synth_stat.txt``). The
leakage at the fast library's 100 C and 1.95 V is 0.615 uA. The transistor
benches simulate the sequencer in Icarus, so their standby current does not
include this leakage.

Setup is now tightest at slow on the path from ``bw`` to ``bw_held``, with
0.19 ns of slack under the 2 ns bound. The bound counts from the mean clock
arrival (0.57 ns), and the input buffer, the 0.62 ns multiplexer that holds
``bw_held`` between wakes and the flop's 0.36 ns setup take the rest. Hold
is tightest at fast, at 0.09 ns, on the removal check of ``bw_held``'s clear,
which comes from the synchroniser's second flop. Before the ``bw`` pin, the
clean-clone ``.ci/run`` of commit 385a7bf gave 1.24 ns of setup slack,
0.10 ns of hold slack and 0.549 uA of leakage, with 16 flip-flops in
817 um2.

An earlier run, at commit 37f9b23 with the settle of 320 cycles, took 1.1
minutes of wall time and 1.3 CPU minutes on two threads. Its setup was
tightest at slow on the cycle counter's carry chain (``count[0]`` to
``count[8]``) and its hold at fast between the two synchroniser flops, with
setup paths that include recovery checks and hold paths that include removal
checks. Synthesis there merged the equal registers of ``run``, ``div_en`` and
``bias_en`` into one flip-flop, which drives the three pins through their own
buffers, and the flip-flops took 0.22 uA of its 0.574 uA of leakage.
