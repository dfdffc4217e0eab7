# muniir

muniir is a SKY130 hard macro that filters the baseband of a low-power radio
receiver. It sits between a passive mixer and an ADC with no amplifier in the
signal path: a fully differential passive switched-capacitor IIR low-pass of
the charge-rotating kind, 1 MHz wide at a 32 MHz sample rate, with feedback
factor -1. Five pairs of 2 pF rotating capacitors sample the input in turn,
share charge with three 42 pF history capacitors per half, and cross to the
other half on every journey, which inverts their residue and gives the complex
pole pair. A pfet source follower per half drives the ADC. The macro powers
down between receive slots, and a SystemVerilog sequencer wakes it in a fixed
2.5 us.

```
          2.5k             +----------------- kernel -----------------+
 vinp o---/\/\---+-------->| sampling TGs -> 10 rotating Cs (2 pF)    |      +----------+
                 |         |      cross-swap every journey (S)        |ch3p->| follower |--> voutp
 vinn o---/\/\---+-------->| share TGs -> Ch1, Ch2, Ch3 (42 pF) a half|ch3n->| follower |--> voutn
   (source common mode     +------------------------------------------+      +----------+
    taken from vcm)             ^ 20 switch drives        ^ pre, short          ^ vbp   20 pF a side
 clk 160 MHz o--[en gate]--> clockgen (ring, S, feedback non-overlap)          |
 en, rst_n   o--> sequencer (SystemVerilog in d_cosim) -> run, short, pre, div_en, bias_en, ready
 ibias 10 uA o--> bias mirror (switched)            divider (res_high_po, vdd/3) --> vcm
```

## Results

Whole circuit on transistors (schematic, with junction areas and the estimated
wire loads of `spice/wire_loads.spice`), sequencer in the bench through
d_cosim, source 2.5 kohm a side referred to `vcm`, 1 pF kit-switch sampler at
32 MHz on each output. Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
res and cap high), fast (ff, 1.98 V, 85 C, res and cap low).

Specification rows (limits from `signoff/muniir.limits.toml`):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 1.00 | 1.04 | 0.962 |
| rejection, 250 kHz over 5 MHz (dB) | at least 30 | 35.5 | 35.2 | 35.6 |
| function_tt (dB) | at least 30 | 35.5 | | |
| thd at 300 mVpp, 500 kHz (dBc) | at most -50 | -81.1 | -77.8 | -81.2 |
| offset, mean and 3 sigma of 30 samples (mV) | -6 to 6 | -3.68 to +3.15 | | |
| settling error 3 us after enable (%) | at most 1 | 0.013 | 0.021 | 0.006 |
| ready_time (us) | at most 3 | 2.51 | 2.51 | 2.51 |
| active_power (mW) | at most 1.5 | 0.78 | | |
| standby_current, stretch (uA) | at most 1 | | | 13.9 (missed) |
| noise_figure, noise_figure_stretch, model gains, noise_optimum | | not built | | |
| sequencer_bench (failures), sequencer_reset (unknown outputs) | 0 | 0, 0 | | |
| sequencer_route, setup, hold, derate | | not built | | |

The project's own rows (`signoff/muniir.toml`), which hold the budgets that
the rows above rest on:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| clock_gap_min (ns) | at least 0.25 | 0.434 | 0.658 | 0.338 |
| clock_gap_max (ns) | at most 1.0 | 0.463 | 0.713 | 0.352 |
| clock_edges (ps) | at most 200 | 130 | 167 | 136 |
| clock_reopened | 0 | 0 | 0 | 0 |
| follower_gain | at least 0.9 | 0.954 | 0.953 | 0.954 |
| follower_hd3 at 80 mVpp (dBc) | at most -60 | -102 | -95.1 | -109 |
| follower_output_cm (V) | 1.0 to 1.35 | 1.15 | 1.28 | 1.04 |
| divider_vcm (%) | -1 to 1 | -0.04 | -0.28 | +0.21 |
| bridge_levels (% of vdd) | at most 1 | 0.00001 | 0.00000 | 0.0055 |
| pin_edges (ps) | at most 200 | 103 | 133 | 97 |
| vcm_hold once ready (mV) | at most 15 | 6.7 | 6.0 | 19.2 (missed) |
| standby_again, stretch (uA) | at most 1 | | | 14.1 (missed) |

Gain of the whole filter from the tones bench (dB, source EMF to the held ADC
samples):

| tone | 250 kHz | 500 kHz | 750 kHz | 1 MHz | 1.25 MHz | 1.5 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -6.68 | -6.98 | -7.88 | -9.65 | -12.10 | -14.84 | -20.21 | -42.17 |
| slow | -7.89 | -8.07 | -8.82 | -10.46 | -12.88 | -15.65 | -21.09 | -43.04 |
| fast | -5.75 | -6.15 | -7.18 | -9.03 | -11.49 | -14.21 | -19.51 | -41.32 |

Every figure above comes from the schematic, none from the model or an
extraction, since neither exists yet. They were all made by one
run of `.ci/run` on a clean clone of commit a7dc33e (`signoff run signoff/muniir.toml`, whose
`build/signoff/muniir/spec/values.csv` lists each figure at each corner). A
missed row stays in `signoff/pending` with its figure. THD figures below about
-75 dBc sit at the simulator's accuracy: they moved by 5 to 7 dB when the
transient tolerance was changed. With the earlier, weaker precharge leg the
slow corner gave -66.9 dBc, because the common mode was still drifting in the
window (`doc/failures.rst`). Standby at tt and slow is below the 0.05 uA that
the bench resolves.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines (read `signoff help`). It judges every row of
`signoff/muniir.limits.toml` (the locked specification) and the project's own
rows in `signoff/muniir.toml`. Only a run whose last line is `SIGNOFF PASS` is
signed off. Until the model, the sequencer's flow and the layout exist the run
ends in `SIGNOFF OPEN`, and every item still open is listed with its reason in
`signoff/pending`, which CI prints.

## Set-up

The machine must already have xschem, ngspice (with KLU and XSPICE's
d_cosim), Icarus Verilog, the SKY130 PDK under `$PDK_ROOT` (default
`/opt/pdk`), `signoff`, make, and python3 with pip. Everything else is built
or installed from the clone by two commands, which also install the Python
packages of `requirements.txt` through pip:

| command | what it does |
|---|---|
| `make tones` | builds the netlists and the sequencer image, then runs the main job: the tones bench of the whole filter at typical (about 15 CPU minutes) |
| `make test` | builds the same and runs the project's tests; `.ci/run` calls it, then runs `signoff run` on every configuration |

An empty HOME is fine, since the netlist rule makes xschem's `~/.xschem`
folder itself.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: switches, follower, bias mirror, divider, logic cells of the clock generator, interface inverters |
| `spice/` | SPICE levels above the leaves: `kernel.spice`, `clockgen.spice`, `sequencer.spice`, the top `muniir.spice`, and `wire_loads.spice` |
| `rtl/sequencer.sv` | the wake sequencer |
| `benches/` | whole-circuit decks (`tones`, `thd`, `offset`, `wake`), their bench parts (`harness.spice`), and block decks in `benches/blocks/` |
| `muniir/` | Python: measurements behind the post scripts (`measure.py`, `post.py`) and the CPU-time table (`cputime.py`) |
| `tests/` | pytest tests, sequencer testbenches (`tests/rtl/`), planted faults (`tests/faults/`), test inputs (`tests/cases/`) |
| `signoff/` | sign-off configuration, the locked limits, and the pending list |
| `doc/` | design review table and the log of design failures |

## CPU time

CPU minutes of each whole-circuit bench, from ngspice's own count in the same
`.ci/run` (one thread a run, 8 cores):

| bench | simulated | tt | slow | fast |
|---|---|---|---|---|
| tones | 6.6 us | 14.5 | 14.5 | 14.6 |
| thd | 4.6 us | 9.2 | 9.7 | 9.7 |
| wake | 4.6 us | 9.3 | 9.1 | 9.2 |
| offset, 30 samples | 1.7 us each | 119.9 (4.0 a sample) | | |
| tones under the straight cross-swap fault | 6.6 us | 14.5 | | |

The block benches (`clockgen`, `follower`, `divider`, `sequencer`) take about
2 CPU minutes or less each; their decks print no run statistics. The whole
`.ci/run` took 2837 s of wall time: 32 minutes for the rows, 15 minutes for
the planted faults, and about a minute to build and test. Two settings made
this fit: the KLU solver, and ngspice's `trtol` put back to 7 (`option
xtrtol=7`), since ngspice cuts it to 1 whenever an XSPICE device is present,
which doubled the time points of every whole-circuit run. The gains at tt
moved by at most 0.02 dB with it. The whole circuit now takes about 2.2 CPU
minutes per simulated microsecond while the kernel runs.
