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
  after the 80 precharge cycles the common mode is still 12 to 20 % short of
  vcm (``benches/blocks/divider.sp``, ``pre_05us_err_pct``). The plan's
  number was wrong. We keep 1 kohm, because the differential settling starts
  from the pair shorts and the rest of the common mode settles through the
  source during the 2 us of settle. The ``wake`` bench shows whether the
  output still meets 1 % at 3 us.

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
  circuit about a quarter faster than the default one. The adc_bridge at the
  sequencer's inputs doubles the number of time points (10 to 21 per ns with
  the kernel running), whatever its delays and thresholds and whether or not
  the clock toggles, and no setting of the bridge changed it. Fix: KLU, a
  1 ns step limit, and shorter windows (offset 2.2 us, wake 4.6 us).

vcm pulled away after wake by the kernel's common mode
  With the source's common mode taken from ``vcm``, the kernel's history
  nodes finish settling their common mode through the source resistors after
  the short precharge, and pull ``vcm`` with them. With the 10 uA keeper
  (40 kohm Thevenin) ``vcm`` stood 55 to 70 mV above a third of the supply
  from 1.2 to 4.2 us of the ``wake`` bench at tt. Fix: the keeper runs 80 uA
  (three 7.5 kohm units, 5 kohm Thevenin, 0.14 mW), which brought the same
  window to 8 to 40 mV, the largest error right after settle starts. The
  ``vcm_hold`` row judges ``vcm`` once ready, which is when the mixer is
  biased from it.

Bench drivers counted as the macro's supply current
  The first ``wake`` run printed 15.9 uA of standby at tt, because the bench's
  clock and sampler drivers ran from the macro's ``vdd``. Fix: the bench parts
  run from their own supply (``vdrv``); standby at tt is then 0.04 uA.
