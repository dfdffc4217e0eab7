Design failures
===============

Each failure met while building the whole circuit and drawing its kernel, with
its cause and fix. Figures name the bench, corner and source (schematic unless
stated; "extraction" where the kernel is the extracted layout).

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
  With ``run`` low the clock generator drew 10.7 uA at ff, 1.98 V, 85 C, from
  its large phase drivers (``benches/blocks/clockgen.sp``, ``idle_ua``),
  against the 1 uA standby stretch row. A pfet_01v8 0.15 um long leaks about
  44 nA per um of width there, and 0.14 nA at 0.18 um. A switched supply for
  the generator was not taken: its floating supply would pull the ten ``_b``
  lines toward vss, turn every transmission gate's pfet on and join ``vinp``
  to ``vinn`` through two sampling gates. Fix: every pfet of the clock
  generator's cells that is off in power-down is 0.18 um long; ``idle_ua`` is
  then 0.12 uA at fast, and the gaps and edges still hold at the three
  corners (gap 0.35 to 0.75 ns, edges at most 174 ps). The ``wake`` bench then
  still showed 3.4 uA of standby at fast: the same leakage in the interface
  inverters (eight pfets 12 um wide), the clock enable gate and the divider's
  switch inverters and keeper switch. Their pfets are 0.18 um long too; the
  interface inverters' slowest edge grew from 133 to 165 ps at slow (limit
  200 ps, ``benches/blocks/sequencer.sp``). Standby at fast is then 0.15 uA
  (``wake``).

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
  6.7, 6.0 and 19.2 mV, still missed at the fast corner. Third attempt, at the
  cause: the next entry.

Rotating capacitors floating through precharge
  The held output common mode still drifted after ready, about 9 mV across
  the tones window at tt with a time constant near 2 us, and ``vcm_hold``
  stayed at 19.2 mV at fast. The sequencer stopped the switch clocks during
  precharge, so the ten rotating capacitors floated with whatever charge
  they held when the clocks last stopped, while the precharge leg pulled the
  history nodes to ``vcm``. When ``run`` rose at the start of settle, each
  rotating capacitor dumped its stale charge into the history capacitors: a
  common-mode step of about 60 mV, which then leaked away through the source
  resistors into ``vcm`` with the 1.45 us time constant of the history
  capacitors on 2.5 kohm. Fix: ``run`` is high through precharge as well
  (``rtl/sequencer.sv``), so every rotating capacitor is switched to the
  precharged nodes and the sources during precharge and starts at the common
  mode. ``vcm_hold`` is then 1.7, 1.7 and 3.2 mV at tt, slow and fast
  (``wake``, schematic blocks, extracted kernel, with the final follower),
  against 6.7, 6.0 and 19.2 mV.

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

THD stimulus that put half the swing on the pins
  The ``thd`` bench held 300 mVpp of source EMF, but the kernel loads the
  source heavily (each rotating capacitor arrives carrying the other half's
  residue), so the input pins carried only about 150 mVpp differential. The
  macro's input is the mixer's output, so the row belongs at the pins. Fix:
  860 mVpp of EMF, which leaves 316, 317 and 333 mVpp on the pins at tt, slow
  and fast, printed as ``thd_in_mvpp`` beside ``thd_dbc`` and held to at
  least 300 mVpp by the project's ``thd_input`` row.

Follower resized for noise lowered its output below the ADC's switch
  Resized for noise (case 23 of the design review), the follower first had a
  50 x 14/0.35 um pfet_01v8_lvt at 200 uA on 60 pF. Its short gate has a
  threshold about 0.2 V lower than at 1 um, so its output sat at 0.88, 1.05
  and 0.74 V at tt, slow and fast, against 1.15, 1.28 and 1.04 V before. At
  slow, the ADC's sampling switch (kit transmission gate on 1.62 V) is then
  nearly off: ``thd`` fell to -29.8 dBc at slow (-62.0 at tt, -85.9 at fast).
  The pins were clean (third harmonic -66 dBc), and the sampler alone, fed
  72 mV at 500 kHz from a stiff source at slow, gives a third harmonic of
  -30 dBc at 1.05 V, -45 at 1.15 V, -55 at 1.20 V and -63 at 1.25 V.
  The same run also gave 1.65 mW of active power at fast (limit 1.5 mW),
  part of it the extracted phase lines' capacitance. Fix: the follower's
  gate is 1 um long (output 1.10, 1.24 and 0.99 V, at least 0.38 V of
  headroom), and it runs 150 uA. That costs noise: the folded output density
  at fast is 4.05 nV/rtHz (``follower.folded_nv``) against 3.07 for the
  short-gate follower at 200 uA, and 4.67 estimated for the former 20 pF
  follower.

Follower output pole at 16 MHz out of reach
  The first noise sizing set gm at 2 pi 16 MHz CL or more. On 60 pF that is
  6.0 mS, and on 45 pF 4.5 mS: 40 and 30 mS per mA at the 150 uA that the
  power row leaves, beyond what a pfet gives even in weak inversion (about
  28 per mA at 27 C). The short-gate follower at 200 uA reached 3.3 mS,
  8.3 MHz at tt. With gm set by the current, a smaller load raises the pole
  but lets the sampler fold more: the folded density S0 x coth(x), x = pi fp / fs, is
  within 10 % of S0 for the 5.2 MHz pole on 60 pF. No row holds the pole; the
  follower bench prints ``pole_mhz``, ``gm_ms``, ``noise_nv`` and
  ``folded_nv``, and the noise figure row judges the result with the model.

MIM units at the kit's minimum spacing
  The first array placed the 1 pF units with their top plates at the MIM
  spacing rule alone, and DRC flagged capm.2b and capm.11. Fix: the kit
  generator's own array pitch, 25.27 um by 23.81 um, which keeps the bottom
  plates of neighbouring units 1.2 um apart (``layout/kernel.tcl``).

Small metal pads under minimum area
  Unused gate contacts of the switch devices left met1 pads under the
  minimum area, and met5 pads narrower than their wires left steps. Fix:
  the script pads each contact to the minimum area and draws every met5 pad
  as wide as its wire.

via4 at the edge of a top plate
  DRC flagged via4 drawn close to the edge of a MIM top plate. Fix: every
  via4 sits at least 1.5 um inside its plate.

Rotating node wiring in the first floorplan
  In the first floorplan each rotating node carried 168 fF in the
  extraction, about 122 fF of it wiring once the units' own 46 fF is taken
  off, against the 60 fF budget. Fix: the phase lines run under the rotating
  units, whose bottom plates shield them, and the sampling switch is two legs,
  so the device rows are only as tall as a share switch: 150.9 fF a node,
  58.5 fF of it wiring (``doc/layout.rst``).

History wires over other capacitors' plates
  In the first drawing the met5 wires of the history capacitors crossed the
  top plates of other history units, which coupled history nets by about
  3 pF. Fix: each unit reaches a met5 wire over the column gap at its side
  that carries its own capacitor, so no history wire crosses a plate of
  another net; the largest coupling between two history nets is then 125 fF.

CI over its time target with the extracted kernel
  ``.ci/run`` took 4035 s on a clean clone, against a 45-minute target. The
  whole-circuit benches grew with the extraction (a tones run from 14.5 to
  about 22 CPU minutes, an offset sample from 4.0 to 5.6), and the listed
  straight cross-swap fault of ``signoff/muniir.toml`` still reruns the tones
  bench at tt after every row has finished, 16.5 minutes with seven cores
  idle, although with the kernel drawn its patch changes no simulated figure.
  Not fixed: the entry stays, and the kernel's own configuration runs beside
  the rows on one core.

Fault copies without the layout
  A planted fault runs in a fresh copy of the project, which holds no
  ``build/`` folder, so the first fault runs stopped at "there is no file
  build/layout/kernel.gds" and their clean reference failed the same way.
  Fix: every fault whose rows simulate the kernel draws the layout in its copy
  (``build = "make -s layout"``) before it runs.

Crossings table without the kernel's figures
  The first ``make crossings`` wrote "no figure" for the kernel at every
  crossing, because a drawn cell's rows print no netlist after the verdict
  ("met:" rather than "met on the schematic:"), and the runner's pattern
  wanted one. Fix: the netlist is optional in the pattern, with a test on a
  drawn cell's line.


Noise figure at the fast corner
  The model's first estimate at fast (ff, 85 C, cap low) was 8.97 dB against
  9 dB, with the follower at 150 uA: the kernel alone gives 7.58 dB, and the
  follower adds 1.4 dB because its noise is referred to the input through the
  kernel's 6 to 7 dB of in-band loss. Its current source adds nearly as much
  noise as the follower device itself (``.noise`` contributions 3.6 and 4.2
  in the same units), and a larger overdrive to quiet it would cost the 0.3 V
  of headroom at slow. Fix: twenty mirror units, 200 uA a follower, which
  gives 8.82 dB at fast (``signoff sim signoff/muniir.toml model --corner
  fast``, both runs on the same netlists otherwise), THD -61.4 dBc at slow
  and headroom 0.360 V at slow. The margin stays short of the 0.5 dB aimed
  at. A sampling capacitor of 1.8 pF a node with Ch re-tuned takes about
  0.7 dB more off (model), but needs a MIM unit other than the 22.21 um one
  that ``layout/kernel.tcl`` draws its offsets for, so it is not done.

Model bench on a starved follower
  The first run of the follower fault (one mirror unit) stopped in the
  model's block runs instead of giving a noise figure: the output pole fell
  to 0.5 MHz, the pole fit over 1 kHz to 10 MHz then saw the ADC sampler's
  own pole (a bend of 817 %), and next the accepted range of the pole began
  at 1 MHz. Fix: the fit band ends at twice the measured -3 dB frequency when
  that is below 5 MHz, and the ranges only reject what no follower of this
  kind can give (pole 10 kHz to 50 MHz, gain 0.5 to 1).

Clock edges on the extracted phase lines
  The model's clock run loads the clock generator with the extracted kernel
  and the phase wires, and there the opening edges were 334, 427 and 310 ps
  and the gap at slow 1.016 ns, over the 200 ps and 1.0 ns budgets that the
  clock block bench met on its estimated loads (133, 174 and 140 ps). Each
  switch gate was in the estimate, but the extraction adds 140 to 190 fF of
  wiring to each phase line. About 50 fF of that couples the line to its own
  complement, which swings the other way at the same time and so counts
  twice. Fix: ``benches/blocks/clockgen.sp`` drives the extracted
  kernel itself, with its signal nodes held at vcm and the 50 fF wire
  estimates still on the lines. With the old drivers it gave edges of 411,
  579 and 342 ps (tt, slow, fast). The phase drivers' output stages are now
  about two and a half times wider (true line 11/56 um, complement 10/38 um,
  with the stages before them scaled to match), which gives 150, 174 and
  149 ps with gaps of 0.47 to 0.50, 0.69 to 0.74 and 0.37 to 0.39 ns. The
  clock generator's power in that bench rose from 0.480 to 0.579 mW at tt,
  nearly all of it the drivers' own gate capacitance, and the whole macro's
  from 1.38 to 1.48 mW (``tones`` at tt, limit 1.5 mW). ``idle_ua`` at fast
  rose from 0.12 to 0.16 uA, mostly from the wider 0.18 um pfet of the true
  line's output stage.

Gap past 1 ns after the first driver resize
  The first resize scaled every stage of the phase driver about two-fold,
  the enable nand too. The edges then held at slow (193 ps), but the gap
  grew to 0.97 to 1.03 ns. The gap is timed by the ready detector (``nor3``),
  whose weak stack of three pfets now had to raise the larger ready inputs
  of two nands, and ready sat at the rail end of the nand's stack, so the
  nand's inner nodes were discharged only after ready arrived. Fix: ready is
  next to the nand's output and the ring bit at the rail end, and the
  detector's pfets are 1.5 um wide instead of 0.84 um. The gap is then 0.69
  to 0.74 ns at slow and 0.37 to 0.39 ns at fast.

Model gain above the transistors in the passband
  The model's held samples were 0.26, 0.22 and 0.30 dB above its own
  transistor tone run at 250 kHz (tt, slow, fast) and 0.06 to 0.12 dB at 1
  and 2 MHz, nearly all of it at ch3. The model took each sampling gate as
  conducting for the phase's whole width at half swing. On the drawn kernel's
  310 to 427 ps edges a transmission gate at ``vcm`` conducts for 0.20, 0.30
  and 0.17 ns less, and the inverting kernel's in-band gain follows that
  window closely (0.26 dB at tt). A DC run of the drawn kernel alone on the
  replayed phases gave the same low-frequency gain as the tone fit, so the
  fit was not the cause. Fix: a sampling run replays one pulse of each gate
  line and of the ADC's track from the model's clock run and measures the
  gates' window and channel charge and the ADC switch's held gain, a probe
  run measures the input nodes (0.33 to 0.36 pF), and the model takes all
  four. The agreement is then 0.038 to 0.055 dB at 250 kHz and at most
  0.032 dB at 1 and 2 MHz (``signoff sim signoff/muniir.toml model``, three
  corners). What stays sits in the kernel's low-frequency gain.

Noise figure over the limit at fast with the sampling terms
  With the sampling terms the model refers the same kT/C noise to a gain
  0.2 to 0.3 dB lower, and the noise figure rose to 8.64, 8.24 and 9.04 dB
  (tt, slow, fast), so the row is missed at fast by 0.04 dB. Not fixed: a
  smaller sampling capacitor takes about 0.7 dB off but needs a second MIM
  size in the layout. Listed in ``signoff/pending``.

Block runs that knew one MIM size
  The model's block runs took every MIM of the kernel for the 22.21 um unit
  and stopped at any other size, so the model bench could not read a kernel
  whose rotating capacitors use a smaller unit, and its accepted ranges
  (rotating node 1.5 to 3 pF, history node 35 to 55 pF) would have rejected
  the new nodes as well. Fix: units are counted per width and length, the
  switches run simulates one MIM of each size found (and the ADC's 22.21 um
  one), a node's junction part is its simulated total less the units of each
  size and its wiring, and the ranges are 1.3 to 3 pF and 12 to 55 pF, with
  each unit checked against its area instead.

Odd history count drawn short
  The layout script gave each history capacitor ``history_units / 2`` units a
  half, so an odd count such as 31 would have drawn 30 units against the
  schematic's 31. Found before the first drawing. Fix: with an odd count the
  upper half holds one unit more of each p capacitor than of its n partner,
  and the image of that unit goes to the partner.

History count off the estimate
  With 31 history units and 19.75 um rotating units (about 1.80 pF a node),
  the kernel alone gave 1.038 MHz at tt, and 33 units gave 0.979 MHz
  (``kernel_tones``, extraction), against about 1.0 MHz expected from 31. One
  unit moves the kernel alone by about 3 %. Fix: 32 units, with the rotating
  unit cut to 19.6 um (1.778 pF a node), which moves it by another 1.7 %. The
  whole filter then gives 0.992, 1.041 and 0.952 MHz at tt, slow and fast
  (``tones``, extraction), 0.052 MHz inside the limit at the worst corner.
  Note that at 1 MHz the whole filter sits within 1 % of the kernel alone,
  and above it at slow.

Noise-figure margin at fast, second attempt
  The noise figure at fast stayed 0.18 dB under the limit (see "Noise figure
  at the fast corner"). Fix:
  rotating capacitors of two 19.6 um units and 32 history units, which bring
  Zeq/Rs from 1.12 to 1.41 at tt. The ``model`` bench then gives 7.87, 7.46
  and 8.32 dB at tt, slow and fast with the follower at 200 uA, and 8.00,
  7.58 and 8.44 dB at 150 uA (model estimate, extraction). The follower is
  back at 150 uA (fifteen mirror units), which takes 0.18 mW off at tt
  (``tones``: 1.375 to 1.199 mW). At 150 uA the THD at slow is -57.3 dBc and
  the follower's headroom at slow 0.378 V. Note that the model's gain at
  250 kHz now differs from the transistors by 0.36 to 0.40 dB (0.22 to
  0.30 dB before), against the 0.5 dB agreement rows.

Noise figure over its budget at fast with the corrected model
  The model's sampling terms (the gates' conduction window and channel
  charge, the ADC switch's held gain) brought its gain down to that of the
  transistors, so the same noise is referred to a lower gain. On the kernel
  of 19.6 um rotating units and 32 history units the noise figure rose from
  8.44 to 8.68 dB at fast (8.17, 7.54 and 8.68 dB at tt, slow and fast,
  model estimate, extraction), over the 8.5 dB budget and 0.32 dB under the
  limit. The kernel sat at Zeq/Rs 1.41, 1.26 and 1.58, below the model's own
  band-averaged minimum near 2.2 to 2.6, and the sharing switches carried
  58 % of the noise factor at fast. Fix: rotating units of 16.8 um (1.348 pF
  a node at tt) and 22 history units, re-tuned on the extraction
  (``kernel_tones``: 1.001, 1.041 and 0.967 MHz at tt, slow and fast). The
  phase lines then had to move to a 0.68 um pitch (0.34 um wide) to stay
  under the smaller units' bottom plates. The ``model`` bench gives 7.73,
  7.05 and 8.30 dB at Zeq/Rs 1.85, 1.67 and 2.08, with its gain within
  0.058 dB of its own tone run. The whole filter gives 0.989, 1.032 and
  0.955 MHz with 34.6 to 35.1 dB of rejection (``tones``), 1.305 mW at tt,
  and -53.0 dBc of THD at slow (``thd``, 389 mVpp on the pins, against
  -57.3 dBc before), all on the extraction with the follower at 150 uA. The
  kernel measures 0.207 mm2 instead of 0.260 mm2.

Precharge pin loaded by the divider's switches
  The sequencer's block bench loaded ``pre`` with the kernel's six precharge
  gates and a 30 fF wire estimate, but in the macro the pin also drives the
  divider's precharge nfets (60 um) and the inverter before its pfets. A copy
  of the bench at slow with the divider added gave a 347 ps rise against the
  200 ps budget (165 ps printed), and the doubled switches of the 150 ohm leg
  for the 40-cycle precharge took it to 530 ps. Fix: the divider drives its
  precharge switches from a chain of three inverters whose first stage is
  4/2 um, so the pin sees little more than one switch gate, and the bench
  instantiates the divider. ``pre`` then rises in 130, 180 and 113 ps at tt,
  slow and fast (``benches/blocks/sequencer.sp``, schematic), and inside the
  divider the precharge switches' gates move in 0.2 to 1.1 ns at slow.

THD bench overdriving the smaller kernel's pins
  The thd bench's source was set for the 2.24 pF rotating nodes, whose
  charge drew the pins down to about 37 % of the 860 mVpp EMF. With the
  1.35 pF nodes the kernel loads the source less, and the pins carried
  389 mVpp at slow, where THD read -53.0 dBc against the -50 dBc limit with
  300 mVpp as the specification's level. Fix: a 700 mVpp EMF, which leaves
  328.9, 316.7 and 346.7 mVpp on the pins at tt, slow and fast and gives
  -64.6, -57.9 and -81.4 dBc (``thd``, extraction, ``thd_input`` row at
  least 300 mVpp).

Whole CI over two cores' budget
  A clean-clone ``.ci/run`` of 44d1da8 confined to two cores took 7,142 s
  against CI's limit of 7,200 s, for 222 CPU minutes of ngspice. Profiles of
  the offset deck (``rusage``, parts swapped out one at a time) put 71 % of
  the whole filter's cost in the clock generator's 420 transistors, which
  every Newton iteration evaluates, and most of the rest in the time points
  at the 160 MHz clock's two edges in each slot. Each of the attempts below
  left the figures where they were only by leaving the cost where it was.
  Fixes that cut the cost and hold every figure within its printed
  resolution: a settle of 240 cycles instead of 320 (ready at 1.76 us, the
  tones window 0.5 us earlier, review case 28), the offset mean over two
  ripple periods instead of four (30 samples at tt: mean minus and plus
  three sigma -1.683 and +1.419 mV against -1.685 and +1.419 mV), the
  model's noise figure on a short bench of its own so that the follower
  fault no longer reruns the model's tone run, and the sequencer's block
  bench without its 20 ps step ceiling. What the two-core run then took is
  in the README.

Bench clock without breakpoints
  A pulse source's corners each restart ngspice's step at a tenth of the
  last one, and the accepted points of a whole-filter run cluster after
  them, so the bench clock and the ADC's track were made a tanh of a sine
  with the same crossings and 10-90 % edges. Half the time points went, but
  ngspice's truncation-error check does not see a source's own waveform, so
  at the 1 ns step ceiling it stepped across whole clock edges. The ring
  then skipped and doubled slots (p0s1 pulses 18 to 120 ns apart instead of
  62.5 ns), and ``wake`` at tt read 10.9 % of settling error and ``thd``
  -24.4 dBc. Fix: the pulse sources stay. A variant with one breakpoint
  100 ps ahead of each edge ran the ring correctly, but took 8 % fewer
  Newton iterations only under a 0.5 ns ceiling and 2.5 % more at 1 ns
  (``tones`` at three corners), so it was not kept.

Tolerances that move the figures
  Against ``trtol`` 7, ngspice's ``trtol`` of 10 and 15 took 14 and 20 %
  of the Newton iterations off a 2.5 us wake run at tt, but moved the held
  output with 100 mV of DC input by 0.3 and 0.9 %, which is 0.03 and
  0.08 dB. ``itl4`` of 20 and 40 and ``xmu`` of 0.45 and 0.30 changed no
  iteration count by more than 1 %, and a 0.4 ns step ceiling with the
  pulse sources added 3 %. A clock generator without its own clock gate and
  with one clock inverter for all seven flops, tried only as a profile,
  took 5 % off an offset sample, too little to change the block's
  architecture for.

History counts of the 2 MHz mode
  The first drawing of the split history (10 fixed and 12 switched units of
  22.21 um) put the kernel alone at 2.092 MHz in the 2 MHz mode and 0.979 MHz
  in the 1 MHz mode at tt, on its extraction. The 2 MHz mode then sat 1 %
  below its 2.2 MHz limit at slow and the 1 MHz mode lost half its margin at
  fast. Both modes move together with the rotating capacitors, and those
  could not shrink (at 16.8 um they just cover the 24 phase lines), so the
  ratio of the two modes' history had to change instead: the two modes need
  about 2.07, and no pair of even counts comes near it (10 and 12 give
  2.16). Fix: 10 fixed and 11 switched units, all of them 22.5 um (1.03 pF),
  which put the kernel alone at 2.045 and 1.000 MHz at tt. The odd switched
  count is point-symmetric as a pair of capacitors, as the 22-unit history
  was, and every fixed part is point-symmetric on its own.

MIM spacing of the larger history unit
  With the history unit at 22.5 um in the 25.27 um column pitch, Magic
  reported 22,792 capm.11 errors (a MIM capacitor within 1.34 um of the next
  column's bottom plate): the kit's cell grows to the left with its size,
  since the script aligns every unit at its right edge. Fix: columns of
  25.56 um.

Ringing of the step into the wide THD tone
  The ``wake_wide`` deck steps its 100 mV of DC off as the 1 MHz tone starts.
  With the THD window 0.5 us after that step, the whole filter at tt read
  -55.5 dBc, with every harmonic from the second to the fifth between -60
  and -63 dBc and a slope of 1.9 mV/us in the window: the step's ringing,
  not distortion. On the kernel alone the false harmonics fell from -60 dBc
  at 0.5 us to -79 dBc at 0.7 us, and a raised-cosine start of 0.2 us gained
  nothing over the plain step. Fix: the window opens 0.8 us after the step.

The switched part's check at slow
  The first ``model`` run at slow stopped: ``ch2p_sw`` came out 5 fF below
  its units and its wiring. Each history node couples 54 to 71 fF to its own
  switched part, which the switches run sees on the history node alone (the
  part held) but not across the joined pair, so the difference of the two
  runs lacks that capacitor twice against the netlist's count on the part.
  At tt the gate's channel hid it. Fix: the check adds twice the coupling,
  read from the extracted netlist, back; the model's values were right and
  are unchanged.

Cost of the model's tone runs
  With the 2 MHz mode the ``model`` bench ran a second tone run, and the two
  runs on the clock generator took 846 and 399 CPU seconds at tt on a loaded
  machine, about three times the block runs and the model together. The
  model takes nothing from the clock generator but its timing, which the
  clock run measures, so the tone runs now drive the 20 gate lines from
  pulse sources at each line's own width, delay and 10-90 % edges from that
  run. The same runs then took 366 and 189 CPU seconds, and the agreement at
  tt moved by at most 0.03 dB (``err_250k_db`` 0.032 to 0.007, ``err_1m_db``
  0.000 to 0.022, ``err_2m_db`` 0.086 to 0.104, ``err_wide_500k_db`` 0.037
  to 0.017, ``err_wide_2m_db`` 0.124 to 0.103, ``err_wide_4m_db`` 0.203 to
  0.217). The whole filter's own tones bench keeps the clock generator.

Smooth gate lines on the kernel alone
  The kernel alone has no flip-flops to race, so its 20 bench gate lines
  were tried as the smooth sources of "Bench clock without breakpoints" (a
  tanh of a cosine at each line's crossings and 10-90 % edges). The 1 MHz
  mode's run at tt fell from 34,298 to 8,270 points and from 219 to 61 CPU
  seconds, but the 500 kHz gain moved by 0.39 dB and the -3 dB frequency
  from 1.000 to 1.023 MHz: the steps that follow each pulse corner are the
  ones that resolve the share and the sampling. Fix: none; the pulse
  sources stay.

The model's tone runs on a clock that nothing used
  The model's tone runs kept the 160 MHz bench clock and its driver only to
  time the ADC's opening from a clock edge, to check it against the clock
  run. Its pulse corners and driver took a third of each run (239 against
  156 CPU seconds for the 1 MHz mode at tt, gains within 0.006 dB). Fix: the
  tone runs simulate no clock, and the check compares the time from the rise
  of ``p4`` to the ADC's opening in the two runs. Taken over both p4 lines
  at once, that time wandered by 25 ps in the clock run at tt, since the
  ``p4s0`` and ``p4s1`` drivers differ in delay; each line is now timed and
  compared on its own.

An earlier offset window
  The offset mean was to move 0.125 us earlier (0.625 to 0.75 us), an
  eighth less of the 30 samples. Two samples at tt run to 1.25 us show why
  it cannot: after the precharge the held difference swings by millivolts
  until about 0.7 us (means over 0.125 us up to 4.9 mV), and the mean over
  0.625 to 0.75 us reads 1.059 and 0.656 mV against 0.794 and 0.645 mV
  settled (means over 1.125 to 1.25 us), while the window in use (0.75 to
  0.875 us) reads 0.755 and 0.636 mV. Cause: the followers wake with the
  rest, and their held output common mode climbs from 0.52 V at 0.3 us to
  1.12 V at about 0.7 us as their bias charges the 60 pF loads; until it
  stops, each half's mismatch turns the climb into a differential error.
  Fix: none; the window stays.

A settled value read from the samples it judges
  With ``en`` falling at 3.75 us, a first shortening of the wake deck took
  the settled value from the same eight samples (3.5 to 3.75 us) whose
  error against it is the settling figure, so only the cross-swap ripple
  could show and a slow tail would read as settled. Fix: ``en`` falls at
  4.0 us and the settled value is the mean of the eight samples before it,
  0.25 to 0.5 us after the check (``wake`` at tt: 0.0023 %, against
  0.0026 % with the former 0.5 us mean up to 4.2 us).

Active power over the limit at 1.98 V
  The ``active_power`` row is judged at tt, 1.8 V and 27 C, where the macro
  drew 1.33 mW, but typical transistors must hold the row over the whole
  supply and temperature range. The ``power`` bench gave 1.579 mW at 1.98 V
  and 85 C and 1.539 mW at 1.98 V and -40 C (limit 1.5). At 1.98 V and
  85 C the clock generator took 0.760 mW, the followers 0.593, the divider's
  keeper 0.171, the reference 0.020 (counted twice, as in the tones bench)
  and the sequencer's interface 0.015. The keeper's 81 uA was the first
  attempt at the drift of ``vcm`` after wake (above), made before that
  drift's cause was found.

  First attempt: keeper units of 30 kohm (20 uA). Power fell to 1.453 mW,
  but ``vcm_hold`` reached 11.4 mV at tt and 15.4 mV at fast (limit 15).
  Cause: the precharge leg's nfet switch opened about 0.7 ns before its
  pfet switch, and for that gap the top half of the leg pulled ``vcm`` up
  (81 mV on the divider alone at tt, about 1.6 pC with the pfet's channel
  charge). The stiff keeper had hidden it. Second attempt: an nfet switch
  between the leg's tap and ``vcm``, which opens first because its source
  sits at ``vcm``, with keeper units of 45 kohm (13 uA). Power was
  1.439 mW, but ``vcm_hold`` was still 13.9 mV at fast, and the idle leg
  floated at 2.26 V, above the supply, with the tap switch's gate at 0 V.
  What remains of ``vcm_hold`` is the kernel's own common mode settling
  after precharge through the keeper's Thevenin, so it grows with the
  keeper's resistance. Third attempt, the fix: keeper units of 30 kohm,
  the tap switch, and a weak pull-down on the leg's gate line (``MNI3``,
  0.42/2 um), so that the tap opens well before the leg's own switches.
  The idle leg then ends near 0 V at fast
  and rises at most 0.18 V above the supply at slow (divider alone), so no
  device of the leg sees more than 1.8 V. ``power``: 1.005,
  1.035, 1.406 and 1.454 mW at 1.62 V and -40 C, 1.62 V and 85 C, 1.98 V
  and -40 C and 1.98 V and 85 C. ``wake``: ``vcm_hold`` 7.1, 7.1 and
  11.0 mV at tt, slow and fast (schematic blocks, extracted kernel).

Layout build in an emptied environment
  A first clean-clone ``.ci/run`` of 6ebe2a0, started under ``env -i`` with
  only PATH kept, stopped at ``make layout`` after the tests had passed:
  Magic looked for ``sky130A.tech`` under a ciel folder in the new HOME.
  Cause: the kit's ``sky130A.magicrc`` reads ``PDK_ROOT`` from the
  environment, and the Makefile's ``PDK_ROOT ?= /opt/pdk`` is a make
  variable that it does not export. Fix: none in the project yet; CI's
  environment sets ``PDK_ROOT``, and run CI-6ebe2a0 was made with the
  machine's environment less HOME.
