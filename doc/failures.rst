Design failures
===============

Each failure met while building the first whole circuit, with its cause and fix.
Figures name the bench, corner and source (schematic unless stated).

Glitch on p4s1 at the turn of a journey
  The toggle S and the last ring flop change on the same clock edge, so the
  gated phase p4 AND S could pulse for the difference of their clock-to-Q
  delays. Fix: a seventh flop holds S one slot late, and phases p1 to p4 are
  gated with it, while p0 takes S itself. Neither gate input then changes on
  an edge where its phase falls (``benches/blocks/clockgen.sp``: no phase
  reopened at tt, slow or fast).

Interface inverter too slow at the slow corner
  With 4/8 um devices the ``pre`` pin rose in 190 ps at ss, -40 C, 1.62 V,
  close to the 200 ps edge budget. Fix: ``bridge_inv`` is 5/12 um, which
  gives 133 ps (``benches/blocks/sequencer.sp``, slow).

Sequencer image simulated twice
  A ``.tran`` line together with ``run`` in ``.control`` made ngspice run the
  transient twice in batch mode, and the second pass failed because the
  Icarus image had already run, which voided the measures. Fix: every deck
  with the sequencer runs ``tran`` from ``.control`` only.

Precharge leg slower than the plan's 0.5 us
  About 1 kohm into six 42 pF history nodes is a 0.26 us time constant, so
  after the 80 precharge cycles the common mode was still 12 to 20 % short of
  vcm (``benches/blocks/divider.sp``, ``pre_05us_err_pct``). The plan's
  number was wrong. The differential settling did not suffer, since it starts
  from the pair shorts, but the history nodes then pulled ``vcm`` through the
  source resistors for microseconds (next entry). Fix: a 300 ohm Thevenin
  precharge leg (three 450 ohm units, 1.3 mA for 0.5 us of each wake), which
  leaves 0.2 to 1.0 % after 0.5 us at the three corners. The drifting common
  mode had also spoiled the THD fit right after ready: at the slow corner the
  ``thd`` bench gave -66.9 dBc with the 1 kohm leg and -77.8 dBc with the
  300 ohm one.

Clock generator leakage at the fast corner
  With ``run`` low the clock generator draws 10.7 uA at ff, 1.98 V, 85 C,
  from its large phase drivers (``benches/blocks/clockgen.sp``,
  ``idle_ua``), against the 1 uA standby stretch row. Not fixed yet. Longer
  channels in the drivers or a switched supply for the generator are the two
  ways out.

Whole-circuit simulation three times slower than planned
  The first tones run at typical (default solver, 0.25 ns step limit) had not
  finished 6.6 us after 30 minutes, against the plan's 1 CPU minute per
  simulated microsecond. Two causes were found. The KLU solver runs the
  circuit about a quarter faster than the default one. And ngspice cuts
  ``trtol`` from 7 to 1 as soon as any XSPICE device is present (its log says
  "Reducing trtol to 1 for xspice 'A' devices"), which doubled the time points
  for the sequencer's bridges alone (10 to 21 per ns with the kernel running,
  whatever the bridges' delays, thresholds or activity). Fix: KLU, a 1 ns step
  limit, ``option xtrtol=7``, and shorter windows (THD 2 us after ready, offset
  1.7 us, wake 4.6 us). The tones bench at tt then took 13.2 CPU minutes
  instead of 26.3, and its figures moved by at most 0.02 dB (gain at 1 MHz
  -9.654 against -9.670 dB, f3db 1.0029 against 1.0015 MHz, rejection 35.486
  against 35.499 dB).

vcm pulled away after wake by the kernel's common mode
  With the source's common mode taken from ``vcm``, the kernel's history
  nodes finish settling their common mode through the source resistors after
  precharge, and pull ``vcm`` with them. With the 10 uA keeper (40 kohm
  Thevenin) ``vcm`` stood 55 to 70 mV above a third of the supply from 1.2 to
  4.2 us of the ``wake`` bench at tt. First attempt: the keeper runs 80 uA
  (three 7.5 kohm units, 5 kohm Thevenin, 0.14 mW). Once ready, ``vcm`` was
  then 16, 20 and 38 mV off at tt, slow and fast, still falling at the end of
  the record. Second attempt: the 300 ohm precharge leg above, which gives
  6.7, 6.0 and 19.2 mV. The ``vcm_hold`` row (15 mV) is still missed at the
  fast corner, where part of the error stays to the end of the record, and is
  listed as pending.

Bench drivers counted as the macro's supply current
  The first ``wake`` run printed 15.9 uA of standby at tt, because the bench's
  clock and sampler drivers ran from the macro's ``vdd``. Fix: the bench parts
  run from their own supply (``vdrv``); standby at tt is then 0.04 uA.

Planted cross-swap fault not caught by the main function row
  The straight-wired cross-swap (feedback factor +1) was meant to fail
  ``function_tt``. It does not: the +1 kernel is still a low-pass, with
  40.2 dB of rejection and a -3 dB frequency of 0.47 MHz (tones bench at tt,
  schematic), so a rejection row cannot see it. Fix: none to the row, which is
  the specification's. The fault entry stays as a listed miss, and the same
  patch is caught by ``tests/test_kernel_netlist.py``, which checks every
  capacitor against the rotation and cross-swap rule slot by slot.
