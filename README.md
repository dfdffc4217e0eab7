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
| f3db (MHz) | 0.9 to 1.1 | 1.023 | 1.067 | 0.989 |
| rejection, 250 kHz over 5 MHz (dB) | at least 30 | 36.2 | 35.7 | 36.3 |
| function_tt (dB) | at least 30 | 36.2 | | |
| thd at 500 kHz, at least 300 mVpp on the pins (dBc) | at most -50 | -65.7 | -61.4 | -86.0 |
| offset, mean and 3 sigma of 30 samples (mV) | -6 to 6 | -2.06 to +2.11 | -2.11 to +2.16 (outside CI) | -2.13 to +2.19 (outside CI) |
| settling error 3 us after enable (%) | at most 1 | 0.011 | 0.021 | 0.008 |
| ready_time (us) | at most 3 | 2.51 | 2.51 | 2.51 |
| active_power (mW), judged at tt | at most 1.5 | 1.38 | 1.13 | 1.65 |
| standby_current, stretch, judged at fast (uA) | at most 1 | -0.07 | 0.05 | 0.15, 0.73 with the sequencer's leakage |
| noise_figure, model estimate (dB) | at most 9 (stretch 7) | 8.64 | 8.24 | 9.04, missed |
| model_gain_250k, 1m, 2m (dB) | at most 0.5 each | 0.038, 0.007, 0.032 | 0.041, 0.003, 0.024 | 0.055, 0.014, 0.029 |
| noise_optimum, Zeq/Rs (reference conditions) | 1.5 to 1.9 | 1.76 | | |
| sequencer_bench (failures), sequencer_reset (unknown outputs) | 0 | 0, 0 | | |
| sequencer_route, setup (ns), hold (ns), derate (%) | 0, at least 0, at least 0, at least 5 | 0, 0.78, 0.17, 5 (slow and fast in the flow) | | |

The drawn kernel alone (`signoff/kernel.toml`, limits from
`signoff/kernel.limits.toml`), on its extraction, driven through 2.5 kohm a
side by bench phases with the clock generator's gaps and edges at each corner,
each output loaded with a follower's input capacitance:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 1.020 | 1.056 | 0.988 |
| rejection, printed (dB) | | 34.1 | 33.9 | 34.2 |
| DRC errors (KLayout, Magic) | 0 | 0 | | |
| LVS | match | match | | |

The project's own rows (`signoff/muniir.toml`), which hold the budgets that
the rows above rest on (block benches on the schematic):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| thd_input, on the pins (mVpp) | at least 300 | 316.9 | 316.9 | 332.8 |
| clock_gap_min (ns) | at least 0.25 | 0.465 | 0.697 | 0.352 |
| clock_gap_max (ns) | at most 1.0 | 0.485 | 0.748 | 0.363 |
| clock_edges (ps) | at most 200 | 133 | 174 | 140 |
| clock_reopened | 0 | 0 | 0 | 0 |
| follower_gain | at least 0.9 | 0.969 | 0.968 | 0.969 |
| follower_hd3 at 80 mVpp (dBc) | at most -60 | -106.7 | -80.3 | -107.3 |
| follower_headroom (V) | at least 0.3 | 0.674 | 0.360 | 0.969 |
| divider_vcm (%) | -1 to 1 | -0.21 | -0.48 | +0.03 |
| bridge_levels (% of vdd) | at most 1 | 0.00000 | 0.00000 | 0.00002 |
| pin_edges (ps) | at most 200 | 119 | 165 | 105 |
| vcm_hold once ready (mV) | at most 15 | 1.7 | 1.6 | 3.3 |
| standby_again, stretch, judged at fast (uA) | at most 1 | -0.04 | 0.09 | 0.20 |

The follower block bench also prints gm 2.64, 3.07 and 2.41 mS and an output
pole of 6.57, 6.79 and 6.74 MHz on 60 pF and the ADC's 1 pF (tt, slow, fast).
The noise figure is a model estimate (`muniir/model.py`, the `model` bench);
`doc/datasheet.md` gives its parts, the parameters from the block runs and
the sweep against Zeq/Rs.

Gain of the whole filter from the tones bench (dB, source EMF to the held ADC
samples):

| tone | 250 kHz | 500 kHz | 750 kHz | 1 MHz | 1.25 MHz | 1.5 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -7.33 | -7.57 | -8.39 | -10.11 | -12.56 | -15.35 | -20.84 | -43.51 |
| slow | -8.64 | -8.77 | -9.42 | -10.99 | -13.41 | -16.22 | -21.77 | -44.39 |
| fast | -6.33 | -6.67 | -7.61 | -9.41 | -11.89 | -14.64 | -20.06 | -42.59 |

The noise figure and the agreement rows come from `signoff sim
signoff/muniir.toml model` at each corner on commit e0f70f8, since the model
took the sampling gates' window and charge and the input nodes into account
(`doc/datasheet.md`). The noise figure row is missed at fast and listed in
`signoff/pending`. Every other figure above, except the offsets at slow and
fast, comes from one run of `.ci/run` on a clean clone of commit 37f9b23
with an empty HOME
(`signoff run signoff/muniir.toml`: SIGNOFF OPEN, every row met and only the
listed straight_cross_swap fault open; `signoff run signoff/kernel.toml`:
SIGNOFF PASS; 2972 s of wall time).
`build/signoff/NAME/spec/values.csv` lists each row at each corner, and the
figures at corners that a row does not judge are read from the same runs'
logs. The noise figure, the agreement rows and the noise optimum come from
the model; every other figure comes from the schematic blocks with the
extracted kernel. The offsets at slow and fast come from `make mismatch` at
commit 2a529a3, with the 150 uA follower (`doc/corners.rst`), as do the
crossings of the corner ranges. Standby at tt and slow is within 0.1 uA of
zero, as far as the bench resolves it. The standby bench simulates the
sequencer in Icarus, so its flip-flops' leakage, 0.57 uA at ff_100C_1v95 from
the flow's power report (`seq_flow.leakage_fast_ua`), is added to give 0.73 uA
at fast. Active power is judged at tt; at fast it is 1.65 mW, since the
followers run at 200 uA for the noise figure (`doc/failures.rst`). The full
datasheet is `doc/datasheet.md`.

## Layout

![kernel layout](doc/kernel_layout.png)

The kernel is drawn by `layout/kernel.tcl` (Magic, batch, `make layout`): 20
rotating units of 16.8 um MIM next to a mirrored switch row through the
middle, 132 history units of 22.21 um in common centroid behind them, a dummy
row of each size where the two sizes meet and a ring of dummies, and the 80
sampling and sharing transmission gates with the pair shorts and precharge
gates in the switch row. It measures 345 um by 599 um, `kernel.area_um2` =
2.0684e5 um2 (0.207 mm2) from `signoff run signoff/kernel.toml`.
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
| `make tones` | builds the netlists, the sequencer image and the kernel's layout, then runs the main job: the tones bench of the whole filter at typical on the extracted kernel (about 22 CPU minutes) |
| `make test` | builds the netlists and the sequencer image and runs the project's tests; `.ci/run` calls it, draws the layout and runs `signoff run` on both configurations |

An empty HOME is fine, since the netlist rule makes xschem's `~/.xschem`
folder itself.

Runs outside CI, whose results are recorded in `doc/corners.rst`:

| command | what it does |
|---|---|
| `make crossings` | each block's shortest bench once at four crossings of the corner ranges, and a table |
| `make mismatch` | the offset bench with 30 fixed-seed mismatch samples at slow and 30 at fast (about 4 CPU minutes a sample, on four workers), and their mean and sigma |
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

CPU minutes of each bench, from ngspice's own count in the `.ci/run` on a
clean clone of commit 37f9b23 (one thread a run, 8 cores: the whole filter's
configuration on seven, the kernel's on one beside it), as
`python3 -m muniir.cputime build/signoff` reads them:

| bench | simulated | tt | slow | fast |
|---|---|---|---|---|
| tones | 6.6 us | 15.4 | 15.9 | 15.4 |
| thd | 4.6 us | 10.8 | 10.0 | 10.8 |
| wake | 4.6 us | 8.6 | 9.2 | 9.3 |
| offset, 30 samples | 1.7 us each | 128.5 (4.3 a sample) | | |
| model (clock generator, switch and follower runs, 2.5 us tone run) | 2.5 us | 4.8 | 5.0 | 4.8 |
| model under the follower fault | 2.5 us | 3.2 | 3.8 | 3.8 |
| tones under the straight cross-swap fault | 6.6 us | 10.8 | | |
| kernel_tones (drawn kernel alone) | 5.5 us | 0.63 | 0.56 | 0.62 |
| kernel_tones under the drawn cross-swap fault | 5.5 us | 0.57 | 0.53 | 0.65 |

The model's Python part, the `sweep` bench (about half a CPU minute) and the
sequencer's flow (about 1.3 CPU minutes) print no ngspice statistics, and the
block benches (`clockgen`, `follower`, `divider`, `sequencer`) take about 2
CPU minutes or less each. The whole `.ci/run` took 2972 s of wall time: the
whole filter's rows 2262 s and its faults 686 s. The benches ran faster than
in the run before (a tones run 15.4 against 22.6 CPU minutes with the same
deck), so part of the gain is the machine's load. The KLU solver and
ngspice's `trtol` put back to 7 (`option xtrtol=7`, since ngspice cuts it to 1
whenever an XSPICE device is present) keep the whole-circuit runs in reach.
