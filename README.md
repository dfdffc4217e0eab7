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

RESULTS_TABLE

Every figure above comes from the schematic, none from the model or an
extraction, since neither exists yet. RUN_NOTE

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines (read `signoff help`). It judges every row of
`signoff/muniir.limits.toml` (the locked specification) and the project's own
rows in `signoff/muniir.toml`. Only a run whose last line is `SIGNOFF PASS` is
signed off. Until the model, the sequencer's flow and the layout exist the run
ends in `SIGNOFF OPEN`, and every item still open is listed with its reason in
`signoff/pending`, which CI prints.

## Set-up

Two commands do the whole set-up from a clone (xschem, ngspice, Icarus
Verilog and the SKY130 PDK under `$PDK_ROOT` are taken from the machine):

| command | what it does |
|---|---|
| `make tones` | builds the netlists and the sequencer image, then runs the main job: the tones bench of the whole filter at typical |
| `make test` | builds the same and runs the project's tests; `.ci/run` calls it, then runs `signoff run` on every configuration |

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

CPU_TABLE
