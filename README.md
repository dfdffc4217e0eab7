# muniir

muniir is a SKY130 hard macro that filters the baseband of a low-power radio
receiver. It sits between a passive mixer and an ADC with no amplifier in the
signal path: a fully differential passive switched-capacitor IIR low-pass of
the charge-rotating kind, 1 MHz wide at a 32 MHz sample rate, with feedback
factor -1, and a second bandwidth of 2 MHz selected by the pin `bw`. Five
pairs of rotating capacitors (two 16.8 um MIM units each, 1.35 pF a node with
its switches and wiring at tt) sample the input in turn, share charge with
three history capacitors per half, and cross to the other half on every
journey, which inverts their residue and gives the complex pole pair. Each
history capacitor is a fixed part of 10 MIM units of 22.5 um on its node and
a switched part of 11 units behind a mode transmission gate: both parts
(23.4 pF a node at tt with the wiring and the switches) set the 1 MHz mode, and the fixed part
alone (11.3 pF) the 2 MHz mode. A pfet source follower per half, 150 uA on
60 pF, drives the ADC. The macro powers down between receive slots, and a
SystemVerilog sequencer wakes it in a fixed 1.76 us: 40 clock cycles of
precharge, with the switch clocks already running and every mode gate on,
then 240 of settling before `ready`. It reads `bw` as each wake starts.

```
          2.5k             +----------------- kernel -----------------+
 vinp o---/\/\---+-------->| sampling TGs -> 10 rotating Cs (1.35 pF) |      +----------+
                 |         |      cross-swap every journey (S)        |ch3p->| follower |--> voutp
 vinn o---/\/\---+-------->| share TGs -> Ch1, Ch2, Ch3: fixed part   |ch3n->| follower |--> voutn
   (source common mode     |   + switched part behind a mode gate     |      +----------+
    taken from vcm)        +------------------------------------------+        ^ vbp   60 pF a side
                                ^ 20 switch drives   ^ pre, short, mode          |
 clk 160 MHz o--[en gate]--> clockgen (ring, S, feedback non-overlap)            |
 en, bw, rst_n o--> sequencer (SystemVerilog in d_cosim) -> run, short, pre, wide, div_en, bias_en, ready
 ibias 10 uA o--> bias mirror (switched)            divider (res_high_po, vdd/3) --> vcm
```

| pin | direction | function |
|---|---|---|
| vinp, vinn | input | differential baseband from the mixer, common mode from `vcm` |
| voutp, voutn | output | follower outputs to the ADC's sampler |
| clk | input | 160 MHz slot clock, gated by `en` |
| en | input | high wakes the macro, low powers it down at once |
| bw | input | bandwidth: low for 1 MHz, high for 2 MHz, read as each wake starts |
| rst_n | input | clears the sequencer at once, active low |
| ready | output | high once the output has settled after a wake |
| ibias | input | 10 uA reference of the followers' mirror |
| vcm | output | vdd/3, common mode for the mixer and the source |
| vdd, vss | supply | 1.62 to 1.98 V |

| mode | `bw` at the wake's start | history on each node | rows |
|---|---|---|---|
| 1 MHz | low | fixed and switched parts joined by the mode gates | the specification's |
| 2 MHz | high | fixed part alone, switched part parked after precharge | the project's own, the same limits at twice the frequency |

The full port and mode tables are in `doc/datasheet.md`.

## Results

Whole circuit on transistors, sequencer in the bench through d_cosim, source
2.5 kohm a side referred to `vcm`, 1 pF kit-switch sampler at 32 MHz on each
output. The kernel is its extracted layout (capacitance only, from
`build/layout/kernel.gds`); every other block is its schematic with junction
areas, and the phase lines between the clock generator and the kernel keep
their estimated wire loads (`spice/wire_loads.spice`). Corners: tt (1.8 V,
27 C), slow (ss, 1.62 V, -40 C, res and cap high), fast (ff, 1.98 V, 85 C, res
and cap low).

Specification rows (limits from `signoff/muniir.limits.toml`), in the 1 MHz
mode:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 0.988 | 1.035 | 0.951 |
| rejection, 250 kHz over 5 MHz (dB) | at least 30 | 35.2 | 34.6 | 35.3 |
| function_tt (dB) | at least 30 | 35.2 | | |
| thd at 500 kHz, at least 300 mVpp on the pins (dBc) | at most -50 | -64.3 | -59.1 | -76.8 |
| offset, mean and 3 sigma of 30 samples (mV) | -6 to 6 | -1.58 to +1.60 | -1.67 to +1.42 (outside CI, 1 MHz-only design) | -1.65 to +1.41 (outside CI, 1 MHz-only design) |
| settling error 3 us after enable (%) | at most 1 | 0.0021 | 0.0081 | 0.0008 |
| ready_time (us) | at most 3 | 1.764 | 1.764 | 1.764 |
| active_power (mW), judged at tt | at most 1.5 | 1.22 | 1.00 | 1.48 |
| active_power_range, tt transistors at 1.62 V -40 C, 1.62 V 85 C, 1.98 V -40 C, 1.98 V 85 C (mW) | at most 1.5 each | 1.005, 1.035, 1.406, 1.454 | | |
| standby_current, stretch, judged at fast (uA) | at most 1 | -0.07 | 0.05 | 0.19, 0.81 with the sequencer's leakage |
| noise_figure, model estimate (dB) | at most 9 (stretch 7) | 7.74 | 7.05 | 8.32 |
| model_gain_250k, 1m, 2m (dB) | at most 0.5 each | 0.012, 0.019, 0.101 | 0.020, 0.010, 0.077 | 0.023, 0.046, 0.121 |
| noise_optimum, Zeq/Rs (reference conditions) | 1.5 to 1.9 | 1.76 | | |
| sequencer_bench (failures), sequencer_reset (unknown outputs) | 0 | 0, 0 | | |
| sequencer_route, setup (ns), hold (ns), derate (%) | 0, at least 0, at least 0, at least 5 | 0, 0.19, 0.09, 5 (slow and fast in the flow) | | |

The 2 MHz mode's rows are the project's own, with the specification's limits
carried over at twice the frequency. The whole filter's two decks
(`wide/wide.toml`) run outside CI, by `make wide-corners` with the design
of commit 6ebe2a0 (`doc/corners.rst`), since they would put CI over its 100
minutes on two cores; CI holds the mode at every corner with the kernel alone
and the model:

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| f3db_wide (MHz) | 1.8 to 2.2 | 1.944 | 2.046 | 1.880 | make wide-corners |
| rejection_wide, 500 kHz over 10 MHz (dB) | at least 30 | 39.7 | 38.9 | 39.6 | make wide-corners |
| settling_wide, 3 us after enable (%) | at most 1 | 0.0014 | 0.0043 | 0.0012 | make wide-corners |
| thd_wide at 1 MHz (dBc) | at most -50 | -59.7 | -54.3 | -63.8 | make wide-corners |
| thd_wide_input, on the pins (mVpp) | at least 300 | 337.2 | 324.0 | 355.8 | make wide-corners |
| kernel f3db_wide, drawn kernel alone (MHz) | 1.8 to 2.2 | 2.049 | 2.137 | 1.971 | CI |
| model_f3db_wide, model estimate (MHz) | 1.8 to 2.2 | 1.895 | 2.005 | 1.827 | CI |
| model_rejection_wide, model estimate (dB) | at least 30 | 38.5 | 38.1 | 38.3 | CI |
| noise_figure_wide, 0.2 to 2 MHz, model estimate (dB) | at most 9 | 7.56 | 6.88 | 8.14 | CI |
| model_gain_wide_500k, 2m, 4m (dB) | at most 0.5 each | 0.023, 0.105, 0.214 | 0.028, 0.106, 0.122 | 0.010, 0.091, 0.273 | CI |
| mode_gate_tau, switched part through its gate (ns) | at most 0.6 | 0.309 | 0.494 | 0.235 | CI |

The drawn kernel alone (`signoff/kernel.toml`, limits from
`signoff/kernel.limits.toml`), on its extraction, driven through 2.5 kohm a
side by bench phases with the clock generator's gaps and edges at each corner,
each output loaded with a follower's input capacitance:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 1.000 | 1.042 | 0.960 |
| f3db_wide, the project's own (MHz) | 1.8 to 2.2 | 2.049 | 2.137 | 1.971 |
| rejection, printed (dB) | | 32.0 | 31.7 | 32.2 |
| DRC errors (KLayout, Magic) | 0 | 0 | | |
| LVS | match | match | | |

The project's own rows (`signoff/muniir.toml`), which hold the budgets that
the rows above rest on (block benches on the schematic):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| thd_input, on the pins (mVpp) | at least 300 | 329.5 | 317.1 | 348.0 |
| clock_gap_min (ns), phase lines on the drawn kernel | at least 0.25 | 0.472 | 0.693 | 0.372 |
| clock_gap_max (ns) | at most 1.0 | 0.504 | 0.748 | 0.393 |
| clock_edges (ps) | at most 200 | 158 | 185 | 158 |
| clock_reopened | 0 | 0 | 0 | 0 |
| follower_gain | at least 0.9 | 0.964 | 0.963 | 0.964 |
| follower_hd3 at 80 mVpp (dBc) | at most -60 | -96.1 | -89.0 | -100.0 |
| follower_headroom (V) | at least 0.3 | 0.695 | 0.378 | 0.992 |
| divider_vcm (%) | -1 to 1 | -0.06 | -0.12 | 0.01 |
| bridge_levels (% of vdd) | at most 1 | 0.00000 | 0.00000 | 0.00002 |
| pin_edges (ps) | at most 200 | 130 | 180 | 113 |
| vcm_hold once ready (mV) | at most 15 | 7.1 | 7.1 | 11.0 |
| standby_again, stretch, judged at fast (uA) | at most 1 | -0.04 | 0.08 | 0.24 |
| noise_figure_blocks, model estimate (dB) | at most 9 | 7.74 | 7.05 | 8.32 |

Gain of the whole filter from the tones bench (dB, source EMF to the held ADC
samples, fitted over 3 us from 55 ns after ready), in the 1 MHz mode:

| tone | 250 kHz | 500 kHz | 750 kHz | 1 MHz | 1.25 MHz | 1.5 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -4.17 | -4.65 | -5.65 | -7.25 | -9.37 | -11.77 | -16.74 | -39.32 |
| slow | -5.10 | -5.47 | -6.33 | -7.81 | -9.88 | -12.27 | -17.25 | -39.73 |
| fast | -3.47 | -4.02 | -5.12 | -6.80 | -8.95 | -11.35 | -16.28 | -38.73 |

and in the 2 MHz mode, from the `tones_wide` deck (fitted over 2 us from 55 ns
after ready, `make wide-corners`):

| tone | 500 kHz | 1 MHz | 1.5 MHz | 2 MHz | 2.5 MHz | 3 MHz | 4 MHz | 10 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -4.17 | -4.63 | -5.63 | -7.36 | -9.73 | -12.48 | -18.18 | -43.84 |
| slow | -5.09 | -5.44 | -6.29 | -7.88 | -10.18 | -12.89 | -18.56 | -44.00 |
| fast | -3.45 | -3.98 | -5.09 | -6.88 | -9.27 | -11.99 | -17.63 | -43.10 |

Every figure above comes from run CI-6ebe2a0, one run of `.ci/run` on a clean
clone of commit 6ebe2a0 with an empty HOME, on the eight cores of this machine
(the CPU-time section below), except three groups: the 2 MHz mode's whole-filter rows and gains,
from `make wide-corners` on the design of 6ebe2a0 (run wide-6ebe2a0, schematic
blocks with the extracted kernel, `doc/corners.rst`); the offsets at slow and fast,
from `make mismatch` at commit 14a5c44; and the crossings of the corner
ranges, from `make crossings` at 6da797e. The last two were made on the
design before the 2 MHz mode (one history capacitor of 22 units of 22.21 um
a node, no mode gates) and have not been repeated. In run CI-6ebe2a0,
`signoff run signoff/muniir.toml` ended in SIGNOFF OPEN with every row met
and one fault open, the listed `straight_cross_swap` (`signoff/pending`), and
`signoff run signoff/kernel.toml` in SIGNOFF PASS. `build/signoff/NAME/spec/values.csv`
lists each row at each corner, and the figures at corners that a row does
not judge are read from the same runs' logs. The noise figures, the
agreement rows, the model's bandwidth and rejection and the noise optimum
come from the model; every other figure comes from the schematic blocks with
the extracted kernel, or from the extraction alone for the kernel's rows.
Active power is vdd times the macro's supply current, with the 10 uA
reference counted twice: once in that current, where the bias mirror draws
it, and once more for the circuit that makes it. The `tones` bench gives it
at each corner while filtering, and the `power` bench gives it with typical
transistors at both ends of the supply and temperature ranges, over eight
cross-swap periods from 50 ns after `ready`.
Standby at tt and slow is within 0.1 uA of zero, as far as the bench
resolves it. The standby bench simulates the sequencer in Icarus, so its
flip-flops' leakage, 0.62 uA at ff_100C_1v95 from the flow's power report
(`seq_flow.leakage_fast_ua`), is added to give 0.81 uA at fast.
The full datasheet is `doc/datasheet.md`.

## Layout

![kernel layout](doc/kernel_layout.png)

The kernel is drawn by `layout/kernel.tcl` (Magic, batch, `make layout`): 20
rotating units of 16.8 um MIM next to a mirrored switch row through the
middle, 126 history units of 22.5 um in 25.56 um columns behind them (each
history capacitor a fixed part of 10 units and a switched part of 11; every
fixed part is point-symmetric about the array's centre, and the switched
parts, of an odd count, are point-symmetric as p and n pairs), a dummy row of
each size where the two sizes meet and a ring of dummies, and the 80 sampling
and sharing transmission gates with the pair shorts and precharge gates in
the switch row. The six mode gates, six share-switch legs each, stand at the
row's left end beside the history trunks, with their own local `mode` and
`mode_b` lines. It measures 391 um by 646 um, `kernel.area_um2` = 2.5291e5 um2 (0.253 mm2), from `signoff run signoff/kernel.toml`.
`doc/layout.rst` describes the floorplan and the extraction; `make
layout-png` redraws the picture (`layout/plot.py`, through KLayout's Python
module).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines (read `signoff help`). CI judges two configurations:
`signoff/muniir.toml` (kind models: the whole filter, every row of the locked
`signoff/muniir.limits.toml` and the project's own rows) and
`signoff/kernel.toml` (kind analog: the drawn kernel's DRC, LVS, the rows of
the locked `signoff/kernel.limits.toml` on its extraction and the kernel's own
row of the 2 MHz mode). A third, `wide/wide.toml`, kept outside `signoff/` so that CI runs every configuration there, adds the 2 MHz mode's
whole-filter decks to the first for `make wide-corners`. Only a run whose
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
| `make wide-corners` | the 2 MHz mode's whole-filter decks (`wide/wide.toml`: `tones_wide`, `wake_wide`) at tt, slow and fast, two at a time (about 16 CPU minutes a corner on an idle machine) |
| `make crossings` | each block's shortest bench once at four crossings of the corner ranges, and a table |
| `make mismatch` | the offset bench with 30 fixed-seed mismatch samples at slow and 30 at fast (2 to 3 CPU minutes a sample, on every core but one, `MISMATCH_JOBS=N` to set it), and their mean and sigma |
| `make layout` | the kernel's layout, `build/layout/kernel.gds` |
| `make layout-png` | the picture of the layout in `doc/` |
| `make seq-flow` | the sequencer through the stock OpenROAD flow on sky130hd into `build/flow/`, and its figures (about 1 minute, 1.3 CPU minutes on two threads); the `seq_flow` bench runs it in CI |
| `make plots` | redraws the datasheet's plots in `doc/` from a run's spec folder (`RUN=`, default `build/signoff/muniir/spec`) and the 2 MHz mode's runs of `make wide-corners` (`WIDE_RUNS=`) |

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: switches, follower, bias mirror, divider, logic cells of the clock generator, interface inverters |
| `spice/` | SPICE levels above the leaves: `kernel.spice`, `clockgen.spice`, `sequencer.spice`, the top `muniir.spice`, and `wire_loads.spice` (the phase lines' estimated loads) |
| `layout/` | the kernel's layout script `kernel.tcl` and the picture script `plot.py` |
| `rtl/sequencer.sv` | the wake sequencer |
| `benches/` | whole-circuit decks (`tones`, `thd`, `offset`, `wake`, `power`, and the 2 MHz mode's `tones_wide` and `wake_wide`), their bench parts (`harness.spice`), block decks in `benches/blocks/`, and the model's block runs and tone run in `benches/model/` |
| `muniir/` | Python: the kernel's model (`model.py`), its benches (`model_bench.py`) and the reading of the block runs and tone runs behind it (`model_runs.py`), measurements behind the post scripts (`measure.py`, `post.py`), the kernel-alone bench (`kernel_tones.py`), the flow's figures (`seq_flow.py`), the crossings runner (`crossings.py`), the mismatch statistics (`mismatch.py`) and the CPU-time table (`cputime.py`) |
| `flow/` | the sequencer's design files for the stock OpenROAD flow (`config.mk`, `constraint.sdc` and two hook scripts); `make seq-flow` runs it into `build/flow/` |
| `crossings/` | configurations that add the crossings of the corner ranges to the project's own, for `make crossings` |
| `tests/` | pytest tests, sequencer testbenches (`tests/rtl/`), planted faults (`tests/faults/`), test inputs (`tests/cases/`) |
| `signoff/` | sign-off configurations, all run by CI (`muniir.toml` and `kernel.toml`), the locked limits, and the pending list |
| `wide/` | `wide.toml`, the 2 MHz mode's whole-filter decks for `make wide-corners` |
| `doc/` | the datasheet (`datasheet.md`) and its plot script (`plots.py`), design review table, the log of design failures, the layout, the corners and mismatch runs, the sequencer's flow |

## CPU time

Commit 6ebe2a0 adds the `power` bench: four whole-filter runs of 2.35 us at
tt (a wake, then eight cross-swap periods after `ready`), which cost about as
much a microsecond as the tones bench, and a fifth more at 1.98 V and -40 C
(27,695 accepted points and 158,471 Newton
iterations at 1.98 V and 85 C, against 56,577 and 331,332 for the 4.85 us of
tones at tt). The whole filter gains one device, the divider's tap switch,
which is static once ready. Run CI-6ebe2a0, a clean-clone `.ci/run` with an
empty HOME on the eight cores of this machine, was green in 4,530 s of wall
time and 450 minutes of ngspice analysis time summed over its runs
(`python3 -m muniir.cputime build/signoff`; wall-clock time of each run, eight
at a time), of which the four power runs took 41.9, about 10 % on top of the
rest. Scaled from the 6,179 s that the landing of 8e63c32 (the decks of d1cd8eb) took, the
two-core wall time comes to about 113 minutes by estimate: inside CI's 120,
and over the 100-minute target (`ci_two_cores` in `signoff/pending`). The
machine ran faster in this run than in CI-d1cd8eb (the 30 offset samples
took 131 CPU minutes against 183 for the same deck), so the figures below
compare only within a run.

The counts of run CI-6ebe2a0, which no machine or load moves. The macro in
every whole-filter deck holds 756 transistor instances (897 with their `m`
units; one more than before 6ebe2a0, the divider's tap switch), 267 MIM
capacitors, 6 resistors, 1,216 extracted wiring capacitors of the kernel and
3 XSPICE devices (the sequencer and its bridges), counted from the deck that
signoff ran. Per simulated microsecond:

| bench | simulated | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|
| tones, tt / slow / fast | 4.85 us | 11,665 / 11,659 / 11,871 | 2,790 / 2,515 / 2,751 | 68,316 / 68,752 / 69,459 |
| thd, tt / slow / fast | 3.85 us | 11,662 / 11,684 / 11,841 | 2,745 / 2,572 / 2,764 | 68,309 / 69,105 / 69,453 |
| wake, tt / slow / fast | 4.4 us | 10,715 / 10,714 / 10,826 | 2,368 / 2,135 / 2,465 | 60,120 / 60,456 / 61,332 |
| offset, 30 samples at tt | 0.875 us each | 11,426 to 11,777 | 2,262 to 3,055 | 64,894 to 69,331 |
| power, 1.62 V -40 C / 1.62 V 85 C / 1.98 V -40 C / 1.98 V 85 C | 2.35 us | 12,052 / 11,484 / 12,312 / 11,785 | 2,949 / 3,058 / 3,177 / 2,678 | 72,999 / 65,489 / 82,316 / 67,434 |

The divider change moves none of these. The power deck on the design before
6ebe2a0 took 27,694 accepted points, 6,288 rejected and 158,459 iterations at
1.98 V and 85 C, against 27,695, 6,293 and 158,471 after it, and the tones
run at tt took 56,577 points and 331,332 iterations, against 56,578 and
331,240 on the design of 8e63c32 (design review, "Review of the 2 MHz mode's
landings and of the merged extractions"). The CPU minutes in the table
below are ngspice's "Total analysis time", which is wall-clock time, so they
depend on the machine and on how many runs share it.

CI must end within 120 minutes on a machine of two cores, and the 2 MHz mode
was to land under 100. The clean-clone `.ci/run` of commit b717d9b, confined
to two cores on the machine that checks each landing, took 7,109 s (118.5
minutes): inside CI's limit and 18.5 minutes over the 100. Commit d1cd8eb
then cut the CPU time again without changing the circuit (the cuts below).
Its clean-clone `.ci/run`, with an empty HOME, ran on the eight cores of this
machine (`nproc` gives 8, so the kernel's configuration runs on one core
beside the whole filter's on seven): run CI-d1cd8eb, green, 6,376 s of wall
time and 572 CPU minutes of ngspice, as `python3 -m muniir.cputime
build/signoff` reads them. The whole filter's rows were done after 4,734 s,
and its faults took the last 1,552 s, nearly all of it the listed
`straight_cross_swap` fault's tones rerun on one core. This machine runs
ngspice about 2.3 times slower than the one of CI-385a7bf (the drawn kernel
alone of commit 785de14, the same deck on the same netlist, took 107.7 CPU
seconds here against 46 there), so a run confined to two cores would take
about five hours here. It was not made, and the two-core figure below is an
estimate.

CPU minutes of ngspice in run CI-d1cd8eb, eight runs at a time, beside those
of run CI-4f7c9b1 of the same circuit on the same machine (its wake benches
and fault reruns were not read, since that run was stopped in its last fault):

| bench | simulated | tt | slow | fast | CI-4f7c9b1: simulated, tt, slow, fast |
|---|---|---|---|---|---|
| tones | 4.85 us | 34.42 | 34.77 | 34.54 | 5.85 us: 43.73, 41.33, 43.30 |
| thd | 3.85 us | 26.14 | 28.14 | 26.90 | 4.5 us: 31.25, 32.55, 32.79 |
| wake | 4.4 us | 26.72 | 25.88 | 25.35 | 4.6 us: not read |
| offset, 30 samples | 0.875 us each | 182.61 (6.09 a sample) | | | the same deck: 194.89 (6.50 a sample) |
| model (block runs and the two tone runs on pulse-source gate lines) | 2.5 and 1.5 us tone runs | 8.13 | 8.08 | 8.23 | 12.68, 12.18, 12.80 (tone runs with the bench clock) |
| model_noise | | 2.15 | 2.03 | 1.97 | 2.63, 2.31, 2.31 |
| clockgen block bench | | 5.28 | 5.51 | 5.53 | not in its table |
| mode_gate block bench | 31 ns | 0.65 | 0.44 | 0.46 | 0.56, 0.71, 0.68 |
| sequencer block bench | 2.25 us | 0.71 | 0.72 | 0.82 | 0.73, 0.72 |
| follower, divider block benches | | 0.05 | 0.08 | 0.04 | 0.05, 0.06, 0.04 |
| kernel_tones, both modes (drawn kernel alone) | 4.5 and 2.5 us | 5.04 | 5.21 | 5.13 | 5.5 and 3.0 us: 6.77, 6.56, 6.81 |
| kernel_tones under the faults layout_mode_gate_polarity, layout_straight_cross_swap | 4.5 and 2.5 us | 5.40, 5.50 | 4.64, 4.66 | 5.45, 5.85 | 7.28, 7.38; 6.34, 6.31; 7.37, 6.83 |
| model_noise under the fault follower_one_mirror_unit | | 1.43 | 1.33 | 1.57 | not read |
| tones under the fault straight_cross_swap (a listed miss) | 4.85 us | 24.77, alone on the machine | | | not read |

The cuts of d1cd8eb, each checked against the figures it reads:

| cut | evidence | CPU minutes saved in CI-d1cd8eb |
|---|---|---|
| tones fitted over 3 us instead of 4 from 55 ns after ready, so the deck ends at 4.85 us instead of 5.85 | on the records of CI-4f7c9b1 at each corner, every gain within 0.012 dB, the rejection within 0.017 dB and the -3 dB frequency within 1 kHz of the 4 us fit | 24.6 in the three rows, and about 5 in the fault's rerun |
| THD over the period of 500 kHz from 55 ns after ready, as the tones, instead of from 2.5 us, so the deck ends at 3.85 us instead of 4.5 | the reading moves without a trend with the period's start (datasheet, thd row): -64.25 and -58.41 dBc at tt and slow against -64.37 and -57.97 from 2.5 us | 15.4 |
| `wake` with `en` falling at 4.0 us instead of 4.2 us (4.4 us instead of 4.6) | the settled value is still the mean of the last eight samples before `en` falls, 0.25 to 0.5 us after the check; settling 0.0023 % at tt against 0.0026 % | about 3.5, scaled by the deck's length |
| the drawn kernel alone fitted over 3 us (1 MHz mode) and 1.5 us (2 MHz mode) instead of 4 and 2 | on the records of CI-4f7c9b1, gains within 0.006 and 0.012 dB, -3 dB frequencies within 0.3 and 3 kHz | 4.8 in the rows and 10.0 in the two faults' reruns |
| the model's tone runs without the 160 MHz bench clock, the ADC's opening checked from the rise of each `p4` line | gains within 0.006 dB at tt; agreement rows within 0.013 dB of CI-4f7c9b1's at every corner | 13.2 |
| the kernel's configuration beside the whole filter on any number of cores, instead of first on fewer than four | its one-at-a-time steps (DRC, LVS, extraction, each fault's rebuild) no longer leave the second core idle | wall time only |

Two cuts were tried and dropped (`doc/failures.rst`): smooth gate lines on
the kernel alone moved its gains by 0.39 dB, and an offset mean 0.125 us
earlier would read the followers' start-up, which swings the held
difference by millivolts until about 0.7 us.

Estimate for two cores, from the landing of b717d9b: CI-4f7c9b1's CPU
minutes, with its unread benches (wake, clockgen and the fault reruns) set at
d1cd8eb's costs scaled by their decks' lengths, come to about 665, and
CI-d1cd8eb's to 572, or 585 with the offset samples at CI-4f7c9b1's cost (their deck did not
change, so the difference is the machine's load). That is 12 to 14 % less,
which on b717d9b's 118.5 minutes gives 102 to 104 minutes, less the idle
core that the kernel's configuration no longer leaves when it ran first,
a few minutes. So the two-core wall time is estimated at about 100 minutes,
at the target and not under it with any margin (`ci_two_cores` in
`signoff/pending`). The straight cross-swap fault's tones rerun, alone at the
end with the second core idle, is 4.85 us long now and still the largest
single tail.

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

| cut, in CI-385a7bf | saved, CPU minutes of that run |
|---|---|
| settle of 240 cycles instead of 320 (`ready` 0.5 us sooner), and the tones window with it, in four tones runs | about 3.5 |
| offset mean over two periods of the cross-swap ripple instead of four, 1.0 us a sample instead of 1.125 us | about 6.5 |
| the follower fault reruns the short `model_noise` bench instead of the whole `model` bench, less the clean `model_noise` runs | about 9.5 |
| sequencer block bench without its 20 ps step ceiling, and 0.5 us shorter with the settle | about 3 |

The 2 MHz mode's commits up to 4f7c9b1 cut two more things. The model's two tone runs drive the gate
lines from pulse sources at each line's measured timing instead of the clock
generator (0.45 of their CPU time, `doc/failures.rst`), and the offset mean
is taken 0.125 us earlier (an eighth of the 30 samples' time, 0.025 mV at
most on a sample). Two things grew: the drawn kernel alone now runs both
modes in each call, nine calls with the two layout faults, and the split
kernel's extraction, with 290 transistors against 218, costs 1.7 times as
much a Newton iteration. The 2 MHz mode's two whole-filter decks cost about
16 CPU minutes a corner on the earlier machine. At tt alone they would have
added about 8 minutes to the two-core estimate above, so they run
outside CI (`make wide-corners`, `doc/corners.rst`), and in CI the kernel
alone and the model hold the mode at every corner.
