# muniir

muniir is a SKY130 hard macro that filters the baseband of a low-power radio
receiver. It sits between a passive mixer and an ADC with no amplifier in the
signal path: a fully differential passive switched-capacitor IIR low-pass of
the charge-rotating kind, 1 MHz wide at a 32 MHz sample rate, with feedback
factor -1. Five pairs of rotating capacitors (two 16.8 um MIM units each,
1.35 pF a node with its switches and wiring at tt) sample the input in turn,
share charge with three history capacitors per half (22 units of 1 pF MIM,
23.5 pF a node), and cross to the other half on every journey, which inverts
their residue and gives the complex pole pair. A pfet source follower per
half, 150 uA on 60 pF, drives the ADC. The macro powers down between receive
slots, and a SystemVerilog sequencer wakes it in a fixed 1.76 us: 40 clock
cycles of precharge, with the switch clocks already running, then 240 of
settling before `ready`.

```
          2.5k             +----------------- kernel -----------------+
 vinp o---/\/\---+-------->| sampling TGs -> 10 rotating Cs (1.35 pF) |      +----------+
                 |         |      cross-swap every journey (S)        |ch3p->| follower |--> voutp
 vinn o---/\/\---+-------->| share TGs -> Ch1, Ch2, Ch3 (23.5 pF)    |ch3n->| follower |--> voutn
   (source common mode     +------------------------------------------+      +----------+
    taken from vcm)             ^ 20 switch drives        ^ pre, short          ^ vbp   60 pF a side
 clk 160 MHz o--[en gate]--> clockgen (ring, S, feedback non-overlap)          |
 en, rst_n   o--> sequencer (SystemVerilog in d_cosim) -> run, short, pre, div_en, bias_en, ready
 ibias 10 uA o--> bias mirror (switched)            divider (res_high_po, vdd/3) --> vcm
```

## Results

Whole circuit on transistors, sequencer in the bench through d_cosim, source
2.5 kohm a side referred to `vcm`, 1 pF kit-switch sampler at 32 MHz on each
output. The kernel is its extracted layout (capacitance only, from
`build/layout/kernel.gds`); every other block is its schematic with junction
areas, and the phase lines between the clock generator and the kernel keep
their estimated wire loads (`spice/wire_loads.spice`). Corners: tt (1.8 V,
27 C), slow (ss, 1.62 V, -40 C, res and cap high), fast (ff, 1.98 V, 85 C, res
and cap low).

Specification rows (limits from `signoff/muniir.limits.toml`):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 0.989 | 1.032 | 0.955 |
| rejection, 250 kHz over 5 MHz (dB) | at least 30 | 35.1 | 34.6 | 35.1 |
| function_tt (dB) | at least 30 | 35.1 | | |
| thd at 500 kHz, at least 300 mVpp on the pins (dBc) | at most -50 | -64.6 | -57.9 | -81.4 |
| offset, mean and 3 sigma of 30 samples (mV) | -6 to 6 | -1.68 to +1.42 | -1.67 to +1.42 (outside CI) | -1.65 to +1.41 (outside CI) |
| settling error 3 us after enable (%) | at most 1 | 0.004 | 0.008 | 0.001 |
| ready_time (us) | at most 3 | 1.764 | 1.764 | 1.764 |
| active_power (mW), judged at tt | at most 1.5 | 1.31 | 1.06 | 1.59 |
| standby_current, stretch, judged at fast (uA) | at most 1 | -0.07 | 0.05 | 0.19, 0.74 with the sequencer's leakage |
| noise_figure, model estimate (dB) | at most 9 (stretch 7) | 7.73 | 7.05 | 8.30 |
| model_gain_250k, 1m, 2m (dB) | at most 0.5 each | 0.030, 0.029, 0.005 | 0.058, 0.048, 0.030 | 0.022, 0.003, 0.027 |
| noise_optimum, Zeq/Rs (reference conditions) | 1.5 to 1.9 | 1.76 | | |
| sequencer_bench (failures), sequencer_reset (unknown outputs) | 0 | 0, 0 | | |
| sequencer_route, setup (ns), hold (ns), derate (%) | 0, at least 0, at least 0, at least 5 | 0, 1.24, 0.10, 5 (slow and fast in the flow) | | |

The drawn kernel alone (`signoff/kernel.toml`, limits from
`signoff/kernel.limits.toml`), on its extraction, driven through 2.5 kohm a
side by bench phases with the clock generator's gaps and edges at each corner,
each output loaded with a follower's input capacitance:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 1.001 | 1.041 | 0.967 |
| rejection, printed (dB) | | 31.9 | 31.7 | 32.0 |
| DRC errors (KLayout, Magic) | 0 | 0 | | |
| LVS | match | match | | |

The project's own rows (`signoff/muniir.toml`), which hold the budgets that
the rows above rest on (block benches on the schematic):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| thd_input, on the pins (mVpp) | at least 300 | 328.9 | 316.7 | 346.7 |
| clock_gap_min (ns), phase lines on the drawn kernel | at least 0.25 | 0.465 | 0.687 | 0.366 |
| clock_gap_max (ns) | at most 1.0 | 0.498 | 0.741 | 0.387 |
| clock_edges (ps) | at most 200 | 150 | 172 | 149 |
| clock_reopened | 0 | 0 | 0 | 0 |
| follower_gain | at least 0.9 | 0.964 | 0.963 | 0.964 |
| follower_hd3 at 80 mVpp (dBc) | at most -60 | -96.1 | -89.0 | -100.0 |
| follower_headroom (V) | at least 0.3 | 0.695 | 0.378 | 0.992 |
| divider_vcm (%) | -1 to 1 | -0.21 | -0.48 | +0.03 |
| bridge_levels (% of vdd) | at most 1 | 0.00000 | 0.00000 | 0.00002 |
| pin_edges (ps) | at most 200 | 130 | 180 | 113 |
| vcm_hold once ready (mV) | at most 15 | 1.5 | 1.5 | 3.0 |
| standby_again, stretch, judged at fast (uA) | at most 1 | -0.04 | 0.08 | 0.23 |
| noise_figure_blocks, model estimate (dB) | at most 9 | 7.73 | 7.05 | 8.30 |

Gain of the whole filter from the tones bench (dB, source EMF to the held ADC
samples, fitted over 4 us from 55 ns after ready):

| tone | 250 kHz | 500 kHz | 750 kHz | 1 MHz | 1.25 MHz | 1.5 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -4.15 | -4.63 | -5.62 | -7.22 | -9.33 | -11.73 | -16.68 | -39.23 |
| slow | -5.07 | -5.45 | -6.31 | -7.81 | -9.87 | -12.26 | -17.24 | -39.70 |
| fast | -3.43 | -3.99 | -5.07 | -6.73 | -8.86 | -11.24 | -16.12 | -38.49 |

Every figure above comes from one run of `.ci/run` on a clean clone of commit
385a7bf with an empty HOME, confined to two cores (the CPU-time section
below), except the offsets at slow and fast, which come from `make mismatch`
at commit 14a5c44 (same design, `doc/corners.rst`), as do the crossings of
the corner ranges from `make crossings` at 6da797e. `signoff run
signoff/muniir.toml` ended SIGNOFF OPEN with only the listed straight
cross-swap fault open, and `signoff run signoff/kernel.toml` SIGNOFF PASS.
`build/signoff/NAME/spec/values.csv` lists each row at each corner, and the
figures at corners that a row does not judge are read from the same runs'
logs. The noise figures, the agreement rows and the noise optimum come from
the model; every other figure comes from the schematic blocks with the
extracted kernel, or from the extraction alone for the kernel's rows.
Standby at tt and slow is within 0.1 uA of zero, as far as the bench
resolves it. The standby bench simulates the sequencer in Icarus, so its
flip-flops' leakage, 0.55 uA at ff_100C_1v95 from the flow's power report
(`seq_flow.leakage_fast_ua`), is added to give 0.74 uA at fast. The
noise figure keeps 0.7 dB below its 9 dB row at fast, and 0.2 dB below the
8.5 dB budget of its margin. The full datasheet is `doc/datasheet.md`.

## Layout

![kernel layout](doc/kernel_layout.png)

The kernel is drawn by `layout/kernel.tcl` (Magic, batch, `make layout`): 20
rotating units of 16.8 um MIM next to a mirrored switch row through the
middle, 132 history units of 22.21 um behind them (each history capacitor a
fixed part of 10 units and a switched part of 12, every part in common
centroid), a dummy row of each size where the two sizes meet and a ring of
dummies, and the 80 sampling and sharing transmission gates with the pair
shorts and precharge gates in the switch row. The six mode gates stand at the
row's left end. It measures 388 um by 641 um, `kernel.area_um2` = 2.4882e5
um2 (0.249 mm2) from `signoff run signoff/kernel.toml`.
`doc/layout.rst` describes the floorplan and the extraction; `make
layout-png` redraws the picture (`layout/plot.py`, through KLayout's Python
module).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines (read `signoff help`). It judges two configurations:
`signoff/muniir.toml` (kind models: the whole filter, every row of the locked
`signoff/muniir.limits.toml` and the project's own rows) and
`signoff/kernel.toml` (kind analog: the drawn kernel's DRC, LVS and the rows of
the locked `signoff/kernel.limits.toml` on its extraction). Only a run whose
last line is `SIGNOFF PASS` is signed off. The whole filter's run ends in
`SIGNOFF OPEN` while an item is still open, and every such item is listed with
its reason in `signoff/pending`, which CI prints.

## Set-up

The machine must already have xschem, ngspice (with KLU and XSPICE's
d_cosim), Icarus Verilog, Magic, the SKY130 PDK under `$PDK_ROOT` (default
`/opt/pdk`), OpenROAD-flow-scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`, for the sequencer's flow), `signoff`, make, and python3
with pip. KLayout's Python module
(in `$PYTHON_EXE`) is needed only to redraw the layout picture. Everything else is built
or installed from the clone by two commands, which also install the Python
packages of `requirements.txt` through pip:

| command | what it does |
|---|---|
| `make tones` | builds the netlists, the sequencer image and the kernel's layout, then runs the main job: the tones bench of the whole filter at typical on the extracted kernel (about 12 CPU minutes) |
| `make test` | builds the netlists and the sequencer image and runs the project's tests; `.ci/run` calls it, draws the layout and runs `signoff run` on both configurations |

An empty HOME is fine, since the netlist rule makes xschem's `~/.xschem`
folder itself.

Runs outside CI, whose results are recorded in `doc/corners.rst`:

| command | what it does |
|---|---|
| `make crossings` | each block's shortest bench once at four crossings of the corner ranges, and a table |
| `make mismatch` | the offset bench with 30 fixed-seed mismatch samples at slow and 30 at fast (2 to 3 CPU minutes a sample, on every core but one, `MISMATCH_JOBS=N` to set it), and their mean and sigma |
| `make layout` | the kernel's layout, `build/layout/kernel.gds` |
| `make layout-png` | the picture of the layout in `doc/` |
| `make seq-flow` | the sequencer through the stock OpenROAD flow on sky130hd into `build/flow/`, and its figures (about 1 minute, 1.3 CPU minutes on two threads); the `seq_flow` bench runs it in CI |
| `make plots` | redraws the datasheet's plots in `doc/` from a run's spec folder (`RUN=`, default `build/signoff/muniir/spec`) |

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: switches, follower, bias mirror, divider, logic cells of the clock generator, interface inverters |
| `spice/` | SPICE levels above the leaves: `kernel.spice`, `clockgen.spice`, `sequencer.spice`, the top `muniir.spice`, and `wire_loads.spice` (the phase lines' estimated loads) |
| `layout/` | the kernel's layout script `kernel.tcl` and the picture script `plot.py` |
| `rtl/sequencer.sv` | the wake sequencer |
| `benches/` | whole-circuit decks (`tones`, `thd`, `offset`, `wake`), their bench parts (`harness.spice`), and block decks in `benches/blocks/` |
| `muniir/` | Python: the kernel's model (`model.py`), its benches (`model_bench.py`) and the block runs and short tone run behind it (`model_runs.py`), measurements behind the post scripts (`measure.py`, `post.py`), the kernel-alone bench (`kernel_tones.py`), the flow's figures (`seq_flow.py`), the crossings runner (`crossings.py`), the mismatch statistics (`mismatch.py`) and the CPU-time table (`cputime.py`) |
| `flow/` | the sequencer's design files for the stock OpenROAD flow (`config.mk`, `constraint.sdc` and two hook scripts); `make seq-flow` runs it into `build/flow/` |
| `crossings/` | configurations that add the crossings of the corner ranges to the project's own, for `make crossings` |
| `tests/` | pytest tests, sequencer testbenches (`tests/rtl/`), planted faults (`tests/faults/`), test inputs (`tests/cases/`) |
| `signoff/` | sign-off configurations, the locked limits, and the pending list |
| `doc/` | the datasheet (`datasheet.md`) and its plot script (`plots.py`), design review table, the log of design failures, the layout, the corners and mismatch runs, the sequencer's flow |

## CPU time

CI must end within 120 minutes on a machine of two cores. The clean-clone
`.ci/run` of commit 385a7bf, with an empty HOME and confined to two cores
(`taskset -c 0,1 bash .ci/run`, six other cores idle), took 5676 s of wall
time (94.6 minutes): 5.3 minutes for the Python packages, the tests, the
layout and the kernel's configuration, 77.8 minutes for the whole filter's
rows and 11.5 minutes for its faults. `.ci/run` takes its job counts from
`nproc`, so it never runs more simulations at once than the machine has
cores. It read 168.0 CPU minutes of ngspice, as `python3 -m muniir.cputime
build/signoff` reads them:

| bench | simulated | tt | slow | fast |
|---|---|---|---|---|
| tones | 5.85 us | 10.61 | 11.28 | 11.46 |
| thd | 4.5 us | 8.68 | 8.22 | 8.48 |
| wake (0.9 us of it in power-down) | 4.6 us | 6.62 | 7.05 | 7.76 |
| offset, 30 samples | 1.0 us each | 52.09 (1.74 a sample) | | |
| model (clock generator, switch, follower and sampling runs, 2.5 us tone run) | 2.5 us | 4.38 | 4.28 | 4.02 |
| model_noise (the model's block runs alone) | | 0.51 | 0.55 | 0.52 |
| clockgen block bench | 0.32 us | 1.32 | 1.32 | 1.22 |
| sequencer block bench | 2.25 us | 0.19 | 0.19 | 0.18 |
| follower, divider block benches | | 0.03 | 0.03 | 0.02 |
| model_noise under the follower fault | | 0.52 | 0.48 | 0.52 |
| tones under the straight cross-swap fault | 5.85 us | 11.02 | | |
| kernel_tones (drawn kernel alone) | 5.5 us | 0.77 | 0.69 | 0.78 |
| kernel_tones under the drawn cross-swap fault | 5.5 us | 0.70 | 0.73 | 0.73 |

The model's Python part, the `sweep` bench and the sequencer's flow print no
ngspice statistics. The kernel's configuration runs first on both cores when
the machine has fewer than four. Each bench's time-out (`minutes` in
`signoff/muniir.toml`) is at least four times its run time here, so at least
twice it on a machine 1.3 times slower, as the last review's was on the
offset samples (2.2 CPU minutes a sample of 1.125 us against 1.74 of 1.0 us).

### Where the cost is

ngspice's statistics of one offset sample of the whole filter at tt and of
the drawn kernel alone at slow, before (commit 44d1da8, on five cores beside
other runs) and after (commit 385a7bf, on two cores):

| run | simulated | accepted points | rejected | Newton iterations | load time share | load per iteration |
|---|---|---|---|---|---|---|
| offset sample, before | 1.125 us | 13,039 (86 ps apart) | 3,054 | 76,190 (5.8 a point) | 73 % | 1.47 ms |
| offset sample, after | 1.0 us | 11,572 (86 ps apart) | 2,697 | 67,446 (5.8 a point) | 72 % | 1.24 ms |
| kernel_tones, slow, after | 5.5 us | 30,342 (181 ps apart) | 3,733 | 90,391 (3.0 a point) | 70 % | 0.32 ms |

The whole filter costs 1.8 CPU minutes per simulated microsecond (tones at
tt) and the drawn kernel alone 0.13, and the cost per microsecond is the
same before and after: the same points a slot and the same iterations a
point, with CPU seconds that follow the machine's load. The clock generator
sets it. Alone on its wire loads it takes as many points and iterations as
the whole filter (72 points a slot, a quarter more rejected, 5.7 iterations
a point), and its 420 transistors, 60 % of the macro's, are evaluated at
every Newton iteration. The points cluster at the 160 MHz clock's two edges,
where each corner of the bench's pulse source restarts ngspice's step at a
tenth of the last one, and at the phase drivers' staggered edges. The
sequencer's XSPICE bridges and d_cosim, the followers and the ADC samplers
change neither count.

Every option that cut the iterations moved the figures
(`doc/failures.rst`): a bench clock without breakpoints let ngspice step
across clock edges, `trtol` of 10 moved the held output by 0.3 %, and
device bypass, a charge tolerance of 1e-13 C, `itl4`, `xmu`, gear
integration and other step ceilings either moved the gains or saved
nothing. So the simulated time and the fault reruns were cut instead:

| cut | saved, CPU minutes of this run |
|---|---|
| settle of 240 cycles instead of 320 (`ready` 0.5 us sooner), and the tones window with it, in four tones runs | about 3.5 |
| offset mean over two periods of the cross-swap ripple instead of four, 1.0 us a sample instead of 1.125 us | about 6.5 |
| the follower fault reruns the short `model_noise` bench instead of the whole `model` bench, less the clean `model_noise` runs | about 9.5 |
| sequencer block bench without its 20 ps step ceiling, and 0.5 us shorter with the settle | about 3 |

The 2 MHz mode adds whole-filter runs at three corners. At 1.8 CPU minutes
a microsecond a wide tones, wake and THD set and the model's wide run cost about 90 CPU minutes, about 45 more minutes of wall time on two cores, and
the faults' phase already ends with one core idle behind the 11-minute
tones rerun of the listed straight cross-swap fault, so the mode cannot land
with all its rows at three corners under 100 minutes on two cores. What
would close it is a cheaper clock generator to simulate (fewer transistors
per flop and driver, since every Newton iteration evaluates all 420) or
running the wide whole-filter deck at tt alone, as the plan's fallback has
it.
