# muniir

muniir is a SKY130 hard macro that filters the baseband of a low-power radio
receiver. It sits between a passive mixer and an ADC with no amplifier in the
signal path: a fully differential passive switched-capacitor IIR low-pass of
the charge-rotating kind, 1 MHz wide at a 32 MHz sample rate, with feedback
factor -1. Five pairs of 2 pF rotating capacitors sample the input in turn,
share charge with three 42 pF history capacitors per half, and cross to the
other half on every journey, which inverts their residue and gives the complex
pole pair. A pfet source follower per half, 150 uA on 60 pF, drives the ADC.
The macro powers down between receive slots, and a SystemVerilog sequencer
wakes it in a fixed 2.5 us: 80 clock cycles of precharge, with the switch
clocks already running, then 320 of settling before `ready`.

```
          2.5k             +----------------- kernel -----------------+
 vinp o---/\/\---+-------->| sampling TGs -> 10 rotating Cs (2 pF)    |      +----------+
                 |         |      cross-swap every journey (S)        |ch3p->| follower |--> voutp
 vinn o---/\/\---+-------->| share TGs -> Ch1, Ch2, Ch3 (42 pF) a half|ch3n->| follower |--> voutn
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
| f3db (MHz) | 0.9 to 1.1 | 1.018 | 1.061 | 0.983 |
| rejection, 250 kHz over 5 MHz (dB) | at least 30 | 37.1 | 36.6 | 37.1 |
| function_tt (dB) | at least 30 | 37.1 | | |
| thd at 500 kHz, at least 300 mVpp on the pins (dBc) | at most -50 | -65.3 | -60.2 | -84.8 |
| offset, mean and 3 sigma of 30 samples (mV) | -6 to 6 | -2.12 to +2.18 | -2.11 to +2.16 (outside CI) | -2.13 to +2.19 (outside CI) |
| settling error 3 us after enable (%) | at most 1 | 0.011 | 0.019 | 0.007 |
| ready_time (us) | at most 3 | 2.51 | 2.51 | 2.51 |
| active_power (mW), judged at tt | at most 1.5 | 1.20 | 0.98 | 1.45 |
| standby_current, stretch, judged at fast (uA) | at most 1 | -0.07 | 0.05 | 0.15 |
| noise_figure, noise_figure_stretch, model gains, noise_optimum | | not built | | |
| sequencer_bench (failures), sequencer_reset (unknown outputs) | 0 | 0, 0 | | |
| sequencer_route, setup, hold, derate | | not built | | |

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
| follower_gain | at least 0.9 | 0.964 | 0.963 | 0.964 |
| follower_hd3 at 80 mVpp (dBc) | at most -60 | -96.1 | -89.0 | -100.0 |
| follower_headroom (V) | at least 0.3 | 0.695 | 0.378 | 0.992 |
| divider_vcm (%) | -1 to 1 | -0.21 | -0.48 | +0.03 |
| bridge_levels (% of vdd) | at most 1 | 0.00000 | 0.00000 | 0.00002 |
| pin_edges (ps) | at most 200 | 119 | 165 | 105 |
| vcm_hold once ready (mV) | at most 15 | 1.7 | 1.7 | 3.2 |
| standby_again, stretch, judged at fast (uA) | at most 1 | -0.05 | 0.08 | 0.19 |

The follower block bench also prints its output pole, gm and noise, which the
noise figure will rest on: gm 2.09, 2.41 and 1.92 mS, pole 5.21, 5.34 and
5.38 MHz on 60 pF and the ADC's 1 pF, output noise at 1 MHz 3.31, 2.61 and
3.88 nV/rtHz, and 3.45, 2.73 and 4.05 nV/rtHz once the 32 MHz sampler folds it
(tt, slow, fast).

Gain of the whole filter from the tones bench (dB, source EMF to the held ADC
samples):

| tone | 250 kHz | 500 kHz | 750 kHz | 1 MHz | 1.25 MHz | 1.5 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -7.34 | -7.59 | -8.43 | -10.16 | -12.65 | -15.48 | -21.06 | -44.41 |
| slow | -8.65 | -8.78 | -9.45 | -11.05 | -13.49 | -16.34 | -21.97 | -45.27 |
| fast | -6.34 | -6.68 | -7.64 | -9.47 | -11.97 | -14.76 | -20.27 | -43.43 |

Every figure above, except the offsets at slow and fast, comes from one run
of `.ci/run` on a clean clone of commit 3cb568d with an empty HOME, and a
second run on a clean clone of 4fab722 (whose changes were to the documents
and the CPU-time table) gave every row the same value
(`signoff run signoff/muniir.toml` and `signoff run signoff/kernel.toml`;
`build/signoff/NAME/spec/values.csv` lists each row at each corner, and the
figures at corners that a row does not judge are read from the same runs'
logs). None comes from the model, which is not built yet. The offsets at slow
and fast come from `make mismatch` at commit 2a529a3, with the same design
(`doc/corners.rst`), as do the crossings of the corner ranges. Standby at tt
and slow is within 0.1 uA of zero, as far as the bench resolves it: the
average over 30 clock periods reads a few hundredths of a uA either side of
zero. Active power is judged at tt; at fast it is 1.45 mW, 3 % under the
limit, since the followers' 150 uA was chosen for it (`doc/failures.rst`).

## Layout

![kernel layout](doc/kernel_layout.png)

The kernel is drawn by `layout/kernel.tcl` (Magic, batch, `make layout`): 20
rotating and 252 history units of 1 pF MIM in common centroid with a ring of
dummies, and the 80 sampling and sharing transmission gates with the pair
shorts and precharge gates in a mirrored switch row through the middle. It
measures 345 um by 811 um, `kernel.area_um2` = 2.8012e5 um2 (0.280 mm2) from `signoff run signoff/kernel.toml`.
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
last line is `SIGNOFF PASS` is signed off. Until the model and the sequencer's
flow exist the whole filter's run ends in `SIGNOFF OPEN`, and every item still
open is listed with its reason in `signoff/pending`, which CI prints.

## Set-up

The machine must already have xschem, ngspice (with KLU and XSPICE's
d_cosim), Icarus Verilog, Magic, the SKY130 PDK under `$PDK_ROOT` (default
`/opt/pdk`), `signoff`, make, and python3 with pip. KLayout's Python module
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

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: switches, follower, bias mirror, divider, logic cells of the clock generator, interface inverters |
| `spice/` | SPICE levels above the leaves: `kernel.spice`, `clockgen.spice`, `sequencer.spice`, the top `muniir.spice`, and `wire_loads.spice` (the phase lines' estimated loads) |
| `layout/` | the kernel's layout script `kernel.tcl` and the picture script `plot.py` |
| `rtl/sequencer.sv` | the wake sequencer |
| `benches/` | whole-circuit decks (`tones`, `thd`, `offset`, `wake`), their bench parts (`harness.spice`), and block decks in `benches/blocks/` |
| `muniir/` | Python: measurements behind the post scripts (`measure.py`, `post.py`), the kernel-alone bench (`kernel_tones.py`), the crossings runner (`crossings.py`), the mismatch statistics (`mismatch.py`) and the CPU-time table (`cputime.py`) |
| `crossings/` | configurations that add the crossings of the corner ranges to the project's own, for `make crossings` |
| `tests/` | pytest tests, sequencer testbenches (`tests/rtl/`), planted faults (`tests/faults/`), test inputs (`tests/cases/`) |
| `signoff/` | sign-off configurations, the locked limits, and the pending list |
| `doc/` | design review table, the log of design failures, the layout, the corners and mismatch runs |

## CPU time

CPU minutes of each bench, from ngspice's own count in the same `.ci/run` on a
clean clone of commit 3cb568d (one thread a run, 8 cores: the whole filter's
configuration on seven, the kernel's on one beside it), as
`python3 -m muniir.cputime build/signoff` reads them:

| bench | simulated | tt | slow | fast |
|---|---|---|---|---|
| tones | 6.6 us | 22.6 | 22.1 | 22.3 |
| thd | 4.6 us | 15.6 | 15.3 | 14.6 |
| wake | 4.6 us | 11.6 | 11.0 | 10.9 |
| offset, 30 samples | 1.7 us each | 167.7 (5.6 a sample) | | |
| tones under the straight cross-swap fault | 6.6 us | 16.0 | | |
| kernel_tones (drawn kernel alone) | 5.5 us | 0.71 | 0.65 | 0.68 |
| kernel_tones under the drawn cross-swap fault | 5.5 us | 0.62 | 0.67 | 0.70 |

The block benches (`clockgen`, `follower`, `divider`, `sequencer`) take about
2 CPU minutes or less each; their decks print no run statistics. The
kernel's configuration took 11.3 minutes on its one core (DRC 159 s, LVS and
extraction 33 s, the three `kernel_tones` runs 284 s, both faults 198 s) and
ended in `SIGNOFF PASS`. The whole `.ci/run` took 4035 s of wall time, against
a recorded target of 45 minutes, which it misses: 50 minutes for the whole
filter's rows, then 16.5 minutes for its planted faults, almost all of it the
serial tones rerun of the listed straight cross-swap fault, which no longer
changes any figure since the kernel is drawn. The whole-circuit benches also
grew with the extracted kernel: a tones run takes 20 to 23 CPU minutes on it
(22.6 at tt in this run, 19.9 in a run beside seven others, 22.6 in `make
tones` on a fresh clone), against 14.5 on the schematic kernel. Two settings
keep the rest in reach: the KLU solver, and ngspice's `trtol` put back to 7 (`option
xtrtol=7`), since ngspice cuts it to 1 whenever an XSPICE device is present,
which doubled the time points of every whole-circuit run.
