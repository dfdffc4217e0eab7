# muniir datasheet

muniir is a SKY130 hard macro that filters the baseband of a low-power radio
receiver. It is placed between a passive mixer and an ADC and contains no
amplifier in the signal path. The filter is a fully differential passive
switched-capacitor IIR low-pass of the charge-rotating kind with feedback
factor -1, 1 MHz wide, with output samples at 32 MHz.

Five pairs of 2 pF rotating capacitors take turns at sampling the input, one
pair in each 6.25 ns slot of the 160 MHz clock. Each capacitor then shares
charge with three 42 pF history capacitors of its half and crosses to the other
half for its next journey, which inverts its residue and gives the complex pole
pair. A pfet source follower per half, 150 uA on 60 pF of MIM, drives the ADC's
sampler from the last history capacitor. The macro powers down between receive
slots, and a wake sequencer written in SystemVerilog brings it back in about
402 clock cycles (2.51 us).

## Block diagram

```
                 +-------------------------- kernel --------------------------+
 vinp o--------->| sampling TGs --> 10 rotating Cs of 2 pF, cross-swapped     |       follower
 vinn o--------->| share TGs -----> Ch1, Ch2, Ch3 of 42 pF in each half       |-ch3p-> 150 uA -o voutp
                 | pair shorts (short), precharge to vcm (pre)                |-ch3n-> 150 uA -o voutn
                 +------------------------------------------------------------+       60 pF each
                       ^ 20 phase lines: p0..p4 gated by S, true and complement
 clk o--[gated by en]--> clock generator: one-hot ring, toggle S, feedback non-overlap
 en, rst_n o----------> sequencer: run, short, pre, div_en, bias_en -----------------------o ready
 ibias o--------------> bias mirror, 1:15 to each follower, opened by bias_en
                        divider: res_high_po to vdd/3, keeper and precharge legs ----------o vcm
```

## Ports

The top level is `spice/muniir.spice`, subcircuit `muniir`.

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | input | analog, common mode at `vcm` | differential baseband from the mixer, 2.5 kohm source a side |
| voutp, voutn | output | analog, common mode 1.10 V at tt (1.24 V slow, 0.99 V fast) | follower outputs to the ADC's 1 pF switched sampler |
| clk | input | CMOS, 0 to vdd, 160 MHz | slot clock, gated by `en` at the input, five slots per output sample |
| en | input | CMOS | high wakes the macro, low powers it down at once without a clock edge |
| rst_n | input | CMOS, active low | clears the sequencer at once, release synchronised to `clk` |
| ready | output | CMOS, 0 to vdd | high once the output has settled after a wake |
| ibias | input | 10 uA drawn out of the pin to vss | reference of the followers' mirror, its leg opened in power-down |
| vcm | output | vdd/3 (0.6 V at 1.8 V) | common mode for the mixer's output and the source, 20 pF inside |
| vdd | supply | 1.62 to 1.98 V | supply of every block |
| vss | ground | 0 V | |

The output common mode is `vout_cm_v` of the follower block bench in run
CI-4fab722 (below). The source's common mode must be taken from `vcm`, since
nothing else in the macro sets the signal common mode while it receives.

## Operating conditions

| condition | value |
|---|---|
| supply (vdd) | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| source | 2.5 kohm a side, common mode from `vcm` |
| load on each output | 1 pF switched sampler (kit transmission gate and MIM) tracking half of each 31.25 ns period |
| clk | 160 MHz, 100 ps edges in the benches |
| ibias | 10 uA |
| input swing | at least 300 mVpp differential on the pins, the level at which THD is judged |

Every row is judged at three corners:

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 85 C | low |

## Modes and wake timing

The sequencer (`rtl/sequencer.sv`) has four states. Its outputs are registered
from the next state, so each changes on the same clock edge as the state.

| mode | run | short | pre | div_en, bias_en | ready | lasts |
|---|---|---|---|---|---|---|
| power-down | 0 | 1 | 0 | 0 | 0 | while `en` or `rst_n` is low |
| precharge | 1 | 1 | 1 | 1 | 0 | 80 cycles (0.5 us) |
| settle | 1 | 0 | 0 | 1 | 0 | 320 cycles (2.0 us) |
| ready | 1 | 0 | 0 | 1 | 1 | until `en` falls |

In power-down the clock is stopped at the macro's input, the clock generator
holds every phase low, the history pairs are shorted, and the bias leg and the
divider are off. When `en` rises, a two-flop synchroniser passes it to the
state machine. Precharge then pulls the six history nodes to `vcm` through a
300 ohm leg while the pair shorts stay closed. The switch clocks already run
in precharge, so every rotating capacitor starts at the common mode. Settle
opens the shorts and lets the filter reach its steady state, and `ready`
rises at the end of it.

`clk` must run for the whole wake, since the sequencer counts its cycles. At
160 MHz, `ready` rises 2.514 us after `en` at each corner (row `ready_time`
below), and 3 us after `en` the output is within 0.02 % of its final value.

A low `en` or `rst_n` returns every flop to power-down without a clock edge,
so the radio may stop `clk` together with `en`. A short `en` pulse, or an `en`
drop during precharge or settle, never raises `ready`, and the next wake
starts from the beginning.

![wake transient](wake.png)

The held differential output of the `wake` bench at tt, with 100 mV
differential DC at the source, from `spice/muniir.spice` with schematic blocks
and the extracted kernel. The bench does not write `ready` into `wake.dat`, so
its rising edge is marked where the deck's own measure (`ready_us` in the run's
log) found it. Drawn by `python3 doc/plots.py RUN --no-model --out doc` from
the spec folder of run CI-4fab722.

## Runs and netlists

Every value below comes from run CI-4fab722 unless its row names another run.

| run | command | commit |
|---|---|---|
| CI-4fab722 | `.ci/run` on a clean clone with an empty HOME, which runs `signoff run signoff/muniir.toml` and `signoff run signoff/kernel.toml` | 4fab722 |
| mismatch-2a529a3 | `make mismatch`, 30 fixed-seed samples of the offset bench at slow and at fast | 2a529a3 |
| crossings-2a529a3 | `make crossings`, each block's shortest bench at four crossings of the corner ranges | 2a529a3 |

The circuits, benches and layout are the same at 2a529a3 and 4fab722. Only
the sign-off configurations, the documents and the CPU-time reader changed in
between.

| netlist | what is simulated |
|---|---|
| schematic + extraction | the whole macro: every block its schematic with junction areas, the kernel its extracted layout (capacitance only), and the phase lines with their estimated wire loads |
| extraction | the drawn kernel alone, driven through 2.5 kohm a side by bench phases with the clock generator's gaps and edges at each corner, each output loaded with a follower's input capacitance |
| schematic | one block bench on its schematic |
| RTL | the sequencer in Icarus |
| model | the Python model of the kernel, not built yet |

Note that signoff's own table (`values.csv`, `table.md`) prints the
whole-circuit rows as "on the schematic", because the configuration is of kind
models. The kernel in them is its extraction all the same, through the
kernel's `layout` key in `signoff/muniir.toml`.

## Results

Figures in parentheses were printed by the same benches at corners that the
row does not judge.

### Specification rows

Limits from `signoff/muniir.limits.toml`.

| row | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 1.018 | 1.061 | 0.983 | schematic + extraction | CI-4fab722 |
| rejection, 250 kHz over 5 MHz (dB) | at least 30 | 37.1 | 36.6 | 37.1 | schematic + extraction | CI-4fab722 |
| function_tt, rejection at tt (dB) | at least 30 | 37.1 | | | schematic + extraction | CI-4fab722 |
| thd at 500 kHz (dBc) | at most -50 | -65.3 | -60.2 | -84.8 | schematic + extraction | CI-4fab722 |
| offset, mean -3 sigma to mean +3 sigma of 30 samples (mV) | -6 to 6 | -2.12 to +2.18 | (-2.11 to +2.16) | (-2.13 to +2.19) | schematic + extraction | CI-4fab722, slow and fast mismatch-2a529a3 |
| settling, error 3 us after `en` (%) | at most 1 | 0.011 | 0.019 | 0.007 | schematic + extraction | CI-4fab722 |
| ready_time, `en` to `ready` (us) | at most 3 | 2.514 | 2.514 | 2.514 | schematic + extraction, RTL in d_cosim | CI-4fab722 |
| active_power (mW) | at most 1.5 at tt | 1.20 | (0.98) | (1.45) | schematic + extraction | CI-4fab722 |
| standby_current, stretch (uA) | at most 1 at fast | (-0.07) | (0.05) | 0.15 | schematic + extraction | CI-4fab722 |
| sequencer_bench (failures) | 0 | 0 | | | RTL | CI-4fab722 |
| sequencer_reset (unknown outputs) | 0 | 0 | | | RTL | CI-4fab722 |

The thd row is taken with 860 mVpp of source EMF, which leaves 316.9, 316.9
and 332.8 mVpp differential on the input pins (row `thd_input`). Active power
includes the 10 uA reference. At fast it is 1.45 mW, 3 % under the limit,
because the followers' 150 uA was set by that corner. Standby at tt and slow
is within the bench's resolution of zero: the average over 30 clock periods
reads a few hundredths of a uA either side of it. Standby does not yet include
the sequencer's own flip-flop leakage (see the section on pending rows).

### Project rows

Limits from `signoff/muniir.toml`. These hold the budgets that the
specification rows rest on.

| row | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| thd_input, tone on the pins (mVpp) | at least 300 | 316.9 | 316.9 | 332.8 | schematic + extraction | CI-4fab722 |
| clock_gap_min (ns) | at least 0.25 | 0.465 | 0.697 | 0.352 | schematic | CI-4fab722 |
| clock_gap_max (ns) | at most 1.0 | 0.485 | 0.748 | 0.363 | schematic | CI-4fab722 |
| clock_edges, 10-90 % at the switch gates (ps) | at most 200 | 133 | 174 | 140 | schematic | CI-4fab722 |
| clock_reopened (phases) | 0 | 0 | 0 | 0 | schematic | CI-4fab722 |
| follower_gain at 500 kHz | at least 0.9 | 0.964 | 0.963 | 0.964 | schematic | CI-4fab722 |
| follower_hd3 at 80 mVpp (dBc) | at most -60 | -96.1 | -89.0 | -100.0 | schematic | CI-4fab722 |
| follower_headroom (V) | at least 0.3 | 0.695 | 0.378 | 0.992 | schematic | CI-4fab722 |
| divider_vcm, against vdd/3 (%) | -1 to 1 | -0.21 | -0.48 | +0.03 | schematic | CI-4fab722 |
| bridge_levels, worst pin from its rail (% of vdd) | at most 1 | 0.00000 | 0.00000 | 0.00002 | schematic | CI-4fab722 |
| pin_edges, rise of `pre` (ps) | at most 200 | 119 | 165 | 105 | schematic | CI-4fab722 |
| vcm_hold once ready (mV) | at most 15 | 1.7 | 1.7 | 3.2 | schematic + extraction | CI-4fab722 |
| standby_again, after `en` falls, stretch (uA) | at most 1 at fast | (-0.05) | (0.08) | 0.19 | schematic + extraction | CI-4fab722 |

### Drawn kernel

Limits from `signoff/kernel.limits.toml`, run by `signoff run
signoff/kernel.toml`.

| row | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 1.020 | 1.056 | 0.988 | extraction | CI-4fab722 |
| rejection, printed (dB) | | 34.1 | 33.9 | 34.2 | extraction | CI-4fab722 |
| DRC errors, KLayout and Magic | 0 | 0 | | | layout | CI-4fab722 |
| LVS | match | match | | | layout and schematic | CI-4fab722 |
| area, `kernel.area_um2` (um2) | | 2.8012e5 | | | layout | CI-4fab722 |

The kernel measures 345 um by 811 um. Its rejection is lower than that of the
whole macro because the followers' output pole near 5.3 MHz and the ADC's
sampling add to the whole macro's. Each rotating node carries 150.9 fF in the
extraction (`rotating_max_ff` of `kernel_tones`), so its total capacitance Cs
is 2.15 pF.

![kernel layout](kernel_layout.png)

The kernel's layout, drawn by `make layout-png` at commit 2a529a3 from
`build/layout/kernel.gds`. The layout script has not changed since.
`doc/layout.rst` describes the floorplan.

### Gain

Gain of the whole macro from the source EMF to the held ADC samples, from the
`tones` bench (eight 10 mVpp tones at once, fitted over 4 us after ready), on
schematic + extraction in run CI-4fab722.

| corner | 250 kHz | 500 kHz | 750 kHz | 1 MHz | 1.25 MHz | 1.5 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -7.34 | -7.59 | -8.43 | -10.16 | -12.65 | -15.48 | -21.06 | -44.41 |
| slow | -8.65 | -8.78 | -9.45 | -11.05 | -13.49 | -16.33 | -21.97 | -45.27 |
| fast | -6.34 | -6.68 | -7.64 | -9.47 | -11.97 | -14.76 | -20.27 | -43.43 |

![gain against frequency](gain.png)

The same gains at tt, slow and fast, computed from each corner's `tones.dat`
by the tones post script's own fit. Drawn by `python3 doc/plots.py RUN
--no-model --out doc` from the spec folder of run CI-4fab722. The model's
curves are not drawn (`--no-model`), since that run holds no model files.

### Further printed figures

These are printed by the benches of run CI-4fab722 and are held by no row.

| figure | tt | slow | fast | netlist |
|---|---|---|---|---|
| follower output common mode, `vout_cm_v` (V) | 1.105 | 1.242 | 0.988 | schematic |
| follower gm (mS) | 2.09 | 2.41 | 1.92 | schematic |
| follower output pole on 60 pF and the sampler (MHz) | 5.21 | 5.34 | 5.38 | schematic |
| follower input capacitance (fF) | 109 | 98 | 113 | schematic |
| divider keeper current (uA) | 81 | 67 | 100 | schematic |
| gain at 500 kHz in the thd bench, 860 mVpp EMF (dB) | -7.58 | -8.79 | -6.68 | schematic + extraction |

### Crossings and mismatch

Run crossings-2a529a3 took each block bench and the kernel-alone bench to four
crossings of the corner ranges: slow transistors at 1.98 V and -40 C, fast
transistors at 1.62 V and 85 C, and the slow and fast corners with their
resistors and capacitors swapped. Every row held at every crossing. The kernel
alone gave 0.999 to 1.041 MHz, and the follower's headroom was least at ss with
low passives (0.378 V). Run mismatch-2a529a3 gave a sigma of 0.71 mV at slow
and 0.72 mV at fast, with the ranges given in the offset row above.
`doc/corners.rst` holds both tables.

## Pending rows

The rows below come from parts that are being built now: the Python model of
the kernel (state space, adjoint network and noise folding, with parameters
from block runs at the same corner), its sampling-capacitor sweep, and the
sequencer's OpenROAD flow. Their values are not in run CI-4fab722, and each
row stands in `signoff/pending`. The values will be filled in from the next
CI run. Every noise figure here is a model estimate, taken against 5 kohm
differential and averaged over 0.1 to 1 MHz at the 32 MHz output samples,
counting the source, the kernel's switches and the follower.

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| noise_figure, model estimate (dB) | at most 9 | pending | pending | pending | model |
| noise_figure_stretch, model estimate, stretch (dB) | at most 7 | pending | pending | pending | model |
| model_gain_250k, model against transistors (dB) | at most 0.5 | pending | pending | pending | model |
| model_gain_1m, model against transistors (dB) | at most 0.5 | pending | pending | pending | model |
| model_gain_2m, model against transistors (dB) | at most 0.5 | pending | pending | pending | model |
| noise_optimum, Zeq/Rs at the noise-figure minimum, model estimate | 1.5 to 1.9 | pending | | | model |

The noise optimum is judged at the reference paper's conditions (switch
resistance 0.02 Rs, noise figure taken well below the band edge, Ch re-tuned
for a constant bandwidth), so it has no process corner. For comparison, this
design sits at Zeq/Rs = 1 / (5 x 32 MHz x Cs x 2.5 kohm) = 1.16 with the
extracted Cs of 2.15 pF.

The sequencer's flow covers its own slow and fast corners, so each of its rows
has one value.

| row | limit | slow and fast | netlist |
|---|---|---|---|
| sequencer_route, detailed-route violations | 0 | pending | flow |
| sequencer_setup, worst setup slack (ns) | at least 0 | pending | flow |
| sequencer_hold, worst hold slack (ns) | at least 0 | pending | flow |
| sequencer_derate, on-chip variation derate (%) | at least 5 | pending | flow |
| sequencer leakage from the flow's power report, to be added to standby_current (uA) | | pending | flow |

Two plots will be drawn from the next run by `make plots` once the model's
files are in its spec folder: `doc/noise_figure.png` (noise figure against
frequency at the three corners, model estimate, with the 9 dB limit) and
`doc/sweep.png` (noise figure against Zeq/Rs at the reference paper's and this
design's conditions, model estimate, with the optimum and this design's point
marked).
`doc/gain.png` will then carry the model's gain curves beside the tones.

## Plots

`doc/plots.py` draws every plot of this datasheet from a run's spec folder:

```
python3 doc/plots.py build/signoff/muniir/spec --out doc
make plots RUN=build/signoff/muniir/spec PLOT_FLAGS=--no-model
```

| plot | drawn from |
|---|---|
| `gain.png` | `tones/CORNER/tones.dat`, and `model/CORNER/model_curves.csv` unless `--no-model` |
| `wake.png` | `wake/tt/wake.dat` and `ready_us` in `wake/tt/run.log` |
| `noise_figure.png` | `model/CORNER/model_curves.csv` |
| `sweep.png` | `sweep/tt/sweep.csv` |

Without `--no-model` the script stops with an error when a model file is
missing, and it reads every input before it writes any plot.
