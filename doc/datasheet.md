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
pair. A pfet source follower per half, 200 uA on 60 pF of MIM, drives the ADC's
sampler from the last history capacitor. The macro powers down between receive
slots, and a wake sequencer written in SystemVerilog brings it back in about
362 clock cycles (2.26 us).

## Block diagram

```
                 +-------------------------- kernel --------------------------+
 vinp o--------->| sampling TGs --> 10 rotating Cs of 2 pF, cross-swapped     |       follower
 vinn o--------->| share TGs -----> Ch1, Ch2, Ch3 of 42 pF in each half       |-ch3p-> 200 uA -o voutp
                 | pair shorts (short), precharge to vcm (pre)                |-ch3n-> 200 uA -o voutn
                 +------------------------------------------------------------+       60 pF each
                       ^ 20 phase lines: p0..p4 gated by S, true and complement
 clk o--[gated by en]--> clock generator: one-hot ring, toggle S, feedback non-overlap
 en, rst_n o----------> sequencer: run, short, pre, div_en, bias_en -----------------------o ready
 ibias o--------------> bias mirror, 1:20 to each follower, opened by bias_en
                        divider: res_high_po to vdd/3, keeper and precharge legs ----------o vcm
```

## Ports

The top level is `spice/muniir.spice`, subcircuit `muniir`.

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | input | analog, common mode at `vcm` | differential baseband from the mixer, 2.5 kohm source a side |
| voutp, voutn | output | analog, common mode 1.13 V at tt (1.26 V slow, 1.01 V fast) | follower outputs to the ADC's 1 pF switched sampler |
| clk | input | CMOS, 0 to vdd, 160 MHz | slot clock, gated by `en` at the input, five slots per output sample |
| en | input | CMOS | high wakes the macro, low powers it down at once without a clock edge |
| rst_n | input | CMOS, active low | clears the sequencer at once, release synchronised to `clk` |
| ready | output | CMOS, 0 to vdd | high once the output has settled after a wake |
| ibias | input | 10 uA drawn out of the pin to vss | reference of the followers' mirror, its leg opened in power-down |
| vcm | output | vdd/3 (0.6 V at 1.8 V) | common mode for the mixer's output and the source, 20 pF inside |
| vdd | supply | 1.62 to 1.98 V | supply of every block |
| vss | ground | 0 V | |

The output common mode is `vout_cm_v` of the follower block bench in run
CI-37f9b23 (below). The source's common mode must be taken from `vcm`, since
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
| precharge | 1 | 1 | 1 | 1 | 0 | 40 cycles (0.25 us) |
| settle | 1 | 0 | 0 | 1 | 0 | 320 cycles (2.0 us) |
| ready | 1 | 0 | 0 | 1 | 1 | until `en` falls |

In power-down the clock is stopped at the macro's input, the clock generator
holds every phase low, the history pairs are shorted, and the bias leg and the
divider are off. When `en` rises, a two-flop synchroniser passes it to the
state machine. Precharge then pulls the six history nodes to `vcm` through a
150 ohm leg while the pair shorts stay closed. The leg draws 2.7 mA for the
0.25 us and brings the history load from 0 V to within 0.07 % of vdd/3 at tt,
0.70 % at slow and 0.48 % at fast, most of it the leg's own ratio error
(`pre_err_pct` of the divider bench in run wake-f217435). The switch clocks already run
in precharge, so every rotating capacitor starts at the common mode. Settle
opens the shorts and lets the filter reach its steady state, and `ready`
rises at the end of it.

`clk` must run for the whole wake, since the sequencer counts its cycles. At
160 MHz, `ready` rises 2.264 us after `en` at each corner (row `ready_time`
below), and 3 us after `en` the output is within 0.02 % of its final value
(`wake` bench of run wake-f217435).

A low `en` or `rst_n` returns every flop to power-down without a clock edge,
so the radio may stop `clk` together with `en`. A short `en` pulse, or an `en`
drop during precharge or settle, never raises `ready`, and the next wake
starts from the beginning.

![wake transient](wake.png)

The held differential output of the `wake` bench at tt, with 100 mV
differential DC at the source, from `spice/muniir.spice` with schematic blocks
and the extracted kernel. The bench does not write `ready` into `wake.dat`, so
its rising edge is marked where the deck's own measure (`ready_us` in the run's
log) found it. Drawn by `python3 doc/plots.py RUN --out doc` from
the spec folder of run CI-37f9b23.

## Runs and netlists

Every value below comes from run CI-37f9b23 unless its row names another run.

| run | command | commit |
|---|---|---|
| CI-37f9b23 | `.ci/run` on a clean clone with an empty HOME, which runs `signoff run signoff/muniir.toml` (with the `model`, `sweep` and `seq_flow` benches) and `signoff run signoff/kernel.toml` | 37f9b23 |
| mismatch-2a529a3 | `make mismatch`, 30 fixed-seed samples of the offset bench at slow and at fast | 2a529a3 |
| crossings-2a529a3 | `make crossings`, each block's shortest bench at four crossings of the corner ranges | 2a529a3 |
| clockgen-c89ecf8 | `signoff sim signoff/muniir.toml BENCH --corner CORNER`: `clockgen` at tt, slow and fast, `tones` at tt, `model` at slow | c89ecf8 |
| model-e0f70f8 | `signoff sim signoff/muniir.toml model --corner CORNER` at tt, slow and fast, one corner a run | e0f70f8 |
| wake-f217435 | `signoff sim signoff/muniir.toml BENCH --corner CORNER`: `wake`, `divider` and `sequencer` at tt, slow and fast | f217435 |

The kernel and its layout are the same at 2a529a3 and 37f9b23. The followers
ran at 150 uA in the mismatch and crossings runs and at 200 uA since 37f9b23,
and neither run was repeated with them.

| netlist | what is simulated |
|---|---|
| schematic + extraction | the whole macro: every block its schematic with junction areas, the kernel its extracted layout (capacitance only), and the phase lines with their estimated wire loads |
| extraction | the drawn kernel alone, driven through 2.5 kohm a side by bench phases with the clock generator's gaps and edges at each corner, each output loaded with a follower's input capacitance |
| schematic | one block bench on its schematic |
| schematic, extracted load | the clock generator's schematic driving the extracted kernel and the estimated phase wires |
| RTL | the sequencer in Icarus |
| model | the Python model of the kernel, with parameters from the `model` bench's block runs at the same corner |
| flow | the sequencer through the stock OpenROAD flow on sky130hd, at its slow and fast Liberty |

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
| f3db (MHz) | 0.9 to 1.1 | 1.023 | 1.067 | 0.989 | schematic + extraction | CI-37f9b23 |
| rejection, 250 kHz over 5 MHz (dB) | at least 30 | 36.2 | 35.7 | 36.3 | schematic + extraction | CI-37f9b23 |
| function_tt, rejection at tt (dB) | at least 30 | 36.2 | | | schematic + extraction | CI-37f9b23 |
| thd at 500 kHz (dBc) | at most -50 | -65.7 | -61.4 | -86.0 | schematic + extraction | CI-37f9b23 |
| offset, mean -3 sigma to mean +3 sigma of 30 samples (mV) | -6 to 6 | -2.06 to +2.11 | (-2.11 to +2.16) | (-2.13 to +2.19) | schematic + extraction | CI-37f9b23, slow and fast mismatch-2a529a3 |
| settling, error 3 us after `en` (%) | at most 1 | 0.011 | 0.021 | 0.008 | schematic + extraction | CI-37f9b23 |
| ready_time, `en` to `ready` (us) | at most 3 | 2.264 | 2.264 | 2.264 | schematic + extraction, RTL in d_cosim | wake-f217435 |
| active_power (mW) | at most 1.5 at tt | 1.48 | (1.13) | (1.65) | schematic + extraction | tt clockgen-c89ecf8, slow and fast CI-37f9b23 |
| standby_current, stretch (uA) | at most 1 at fast | (-0.07) | (0.05) | 0.15 | schematic + extraction | CI-37f9b23 |
| sequencer_bench (failures) | 0 | 0 | | | RTL | CI-37f9b23 |
| sequencer_reset (unknown outputs) | 0 | 0 | | | RTL | CI-37f9b23 |

The thd row is taken with 860 mVpp of source EMF, which leaves 316.9, 316.9
and 332.8 mVpp differential on the input pins (row `thd_input`). Active power
includes the 10 uA reference. At fast it is 1.65 mW, above the 1.5 mW that
the specification sets at typical only, since the followers run at 200 uA for
the noise figure (`doc/failures.rst`). Standby at tt and slow
is within the bench's resolution of zero: the average over 30 clock periods
reads a few hundredths of a uA either side of it. The bench simulates the
sequencer in Icarus, so its flip-flops' leakage comes from the sequencer's
flow: 0.57 uA at ff_100C_1v95 (`seq_flow.leakage_fast_ua`), which makes about
0.73 uA of standby at fast for the whole macro, under the 1 uA stretch limit.

### Project rows

Limits from `signoff/muniir.toml`. These hold the budgets that the
specification rows rest on.

| row | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| thd_input, tone on the pins (mVpp) | at least 300 | 316.9 | 316.9 | 332.8 | schematic + extraction | CI-37f9b23 |
| clock_gap_min (ns) | at least 0.25 | 0.465 | 0.687 | 0.366 | schematic, extracted load | clockgen-c89ecf8 |
| clock_gap_max (ns) | at most 1.0 | 0.499 | 0.743 | 0.388 | schematic, extracted load | clockgen-c89ecf8 |
| clock_edges, 10-90 % at the switch gates (ps) | at most 200 | 150 | 174 | 149 | schematic, extracted load | clockgen-c89ecf8 |
| clock_reopened (phases) | 0 | 0 | 0 | 0 | schematic, extracted load | clockgen-c89ecf8 |
| follower_gain at 500 kHz | at least 0.9 | 0.969 | 0.968 | 0.969 | schematic | CI-37f9b23 |
| follower_hd3 at 80 mVpp (dBc) | at most -60 | -106.7 | -80.3 | -107.3 | schematic | CI-37f9b23 |
| follower_headroom (V) | at least 0.3 | 0.674 | 0.360 | 0.969 | schematic | CI-37f9b23 |
| divider_vcm, against vdd/3 (%) | -1 to 1 | -0.21 | -0.48 | +0.03 | schematic | CI-37f9b23 |
| bridge_levels, worst pin from its rail (% of vdd) | at most 1 | 0.00000 | 0.00000 | 0.00002 | schematic | CI-37f9b23 |
| pin_edges, rise of `pre` with the divider's inputs (ps) | at most 200 | 130 | 180 | 113 | schematic | wake-f217435 |
| vcm_hold once ready (mV) | at most 15 | 1.7 | 1.6 | 3.3 | schematic + extraction | CI-37f9b23 |
| standby_again, after `en` falls, stretch (uA) | at most 1 at fast | (-0.04) | (0.09) | 0.20 | schematic + extraction | CI-37f9b23 |

### Clock generator

The clock generator drives twenty phase lines, the ten gated phases in true
and complement form, each into the gates of eight transmission gates spread
across the kernel. Its block bench (`benches/blocks/clockgen.sp`) loads the
lines with the drawn kernel itself. The deck instantiates `kernel`, and
because the kernel has its `layout` key, signoff simulates the extraction of
`build/layout/kernel.gds` that it makes for that run, so a redrawn kernel is
picked up without any change to the bench. Each line then carries its switch
gates, its wiring and its coupling to the other lines as drawn: 141 to 190 fF
of wiring besides the gates, about 50 fF of it to the line's own complement,
which swings the other way and so counts twice. The kernel's signal nodes
are held at vdd/3, precharge and the pair shorts are off, and the 50 fF wire
estimate from the generator to the kernel's edge (`spice/wire_loads.spice`)
stays on each line until the generator and the top are drawn. Only the
generator is on the measured supply.

| figure | tt | slow | fast |
|---|---|---|---|
| gap between consecutive phases, `gap_min_ns` to `gap_max_ns` (ns) | 0.465 to 0.499 | 0.687 to 0.743 | 0.366 to 0.388 |
| slowest 10-90 % edge, `edge_max_ps` (ps) | 150 | 174 | 149 |
| power, `power_mw` (mW) | 0.579 | 0.458 | 0.734 |
| supply current with `run` low, `idle_ua` (uA) | -0.0004 | 0.0007 | 0.155 |

All from run clockgen-c89ecf8, schematic with the extracted load. The same
bench with the drivers of commit cf94aa7 gave edges of 411, 579 and 342 ps
(tt, slow, fast) and gaps of 0.59 to 0.64, 0.88 to 0.95 and 0.46 to 0.48 ns,
so the output
stages were widened about two and a half times: an 11 um nfet and a 56 um
pfet on the true line (the pfet is 0.18 um long because it is off in
power-down) and 10 um and 38 um on the complement, with each stage before
them scaled for a fan-out of three to five. The gap is timed by the ready
detector, a `nor3` whose three-pfet stack raises the ready inputs of two
drivers' enable nands once the previous phase is seen off. Its pfets are
1.5 um wide, which places the gap between 0.37 ns at fast and 0.74 ns at
slow, well inside 0.25 to 1.0 ns.

The wider drivers cost power through their own gate capacitance. The
generator draws 0.579 mW in its bench at tt, against 0.480 mW with the
drivers of cf94aa7 on the same load, and the whole macro draws 1.48 mW in the
`tones` bench at tt (1.38 mW in run CI-37f9b23), 0.02 mW under the specification's
1.5 mW. The same tones run gives 1.015 MHz and 36.2 dB of rejection at tt.
With `run` low the generator leaks 0.155 uA at fast, against 0.117 uA with
the drivers of cf94aa7, most of the difference in the wider output pfets.

The `model` bench takes the phase timing for the model from its own clock
run, which drives the same extracted load together with the ADC samplers. At
slow it now reads a mean opening edge of 164 ps, a mean gap of 0.80 ns and
an on-time of 5.45 ns (427 ps, 1.02 ns and 5.23 ns in run CI-37f9b23), and
the noise figure at slow is 7.85 dB (model estimate, 8.11 dB in run
CI-37f9b23). Every contributor to the noise factor falls by about the same
ratio, as it does when the in-band loss that they are referred through
falls. The phase timing is the only model parameter that the drivers
change, and a longer on-time lowers that loss.

### Drawn kernel

Limits from `signoff/kernel.limits.toml`, run by `signoff run
signoff/kernel.toml`.

| row | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 1.020 | 1.056 | 0.988 | extraction | CI-37f9b23 |
| rejection, printed (dB) | | 34.1 | 33.9 | 34.2 | extraction | CI-37f9b23 |
| DRC errors, KLayout and Magic | 0 | 0 | | | layout | CI-37f9b23 |
| LVS | match | match | | | layout and schematic | CI-37f9b23 |
| area, `kernel.area_um2` (um2) | | 2.8012e5 | | | layout | CI-37f9b23 |

The kernel measures 345 um by 811 um. Its rejection is lower than that of the
whole macro because the followers' output pole near 5.3 MHz and the ADC's
sampling add to the whole macro's (the followers' pole is near 6.6 MHz). Each rotating node carries 150.9 fF in the
extraction (`rotating_max_ff` of `kernel_tones`), so its total capacitance Cs
is 2.15 pF.

![kernel layout](kernel_layout.png)

The kernel's layout, drawn by `make layout-png` at commit 2a529a3 from
`build/layout/kernel.gds`. The layout script has not changed since.
`doc/layout.rst` describes the floorplan.

### Gain

Gain of the whole macro from the source EMF to the held ADC samples, from the
`tones` bench (eight 10 mVpp tones at once, fitted over 4 us after ready), on
schematic + extraction in run CI-37f9b23.

| corner | 250 kHz | 500 kHz | 750 kHz | 1 MHz | 1.25 MHz | 1.5 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -7.33 | -7.57 | -8.39 | -10.11 | -12.56 | -15.35 | -20.84 | -43.51 |
| slow | -8.64 | -8.77 | -9.42 | -10.99 | -13.41 | -16.22 | -21.77 | -44.39 |
| fast | -6.33 | -6.67 | -7.61 | -9.41 | -11.89 | -14.64 | -20.06 | -42.59 |

![gain against frequency](gain.png)

The same gains at tt, slow and fast, computed from each corner's `tones.dat`
by the tones post script's own fit. Drawn by `python3 doc/plots.py RUN
--out doc` from the spec folder of run CI-37f9b23, with the model's gain
(lines, `model/CORNER/model_curves.csv`) beside the tones (markers).

### Further printed figures

These are printed by the benches of run CI-37f9b23 and are held by no row.

| figure | tt | slow | fast | netlist |
|---|---|---|---|---|
| follower output common mode, `vout_cm_v` (V) | 1.126 | 1.260 | 1.011 | schematic |
| follower gm (mS) | 2.64 | 3.07 | 2.41 | schematic |
| follower output pole on 60 pF and the sampler (MHz) | 6.57 | 6.79 | 6.74 | schematic |
| follower input capacitance (fF) | 90 | 82 | 94 | schematic |
| divider keeper current (uA) | 81 | 67 | 100 | schematic |
| gain at 500 kHz in the thd bench, 860 mVpp EMF (dB) | -7.57 | -8.78 | -6.67 | schematic + extraction |

### Crossings and mismatch

Run crossings-2a529a3 took each block bench and the kernel-alone bench to four
crossings of the corner ranges: slow transistors at 1.98 V and -40 C, fast
transistors at 1.62 V and 85 C, and the slow and fast corners with their
resistors and capacitors swapped. Every row held at every crossing. The kernel
alone gave 0.999 to 1.041 MHz, and the follower's headroom was least at ss with
low passives (0.378 V). Run mismatch-2a529a3 gave a sigma of 0.71 mV at slow
and 0.72 mV at fast, with the ranges given in the offset row above.
`doc/corners.rst` holds both tables.

## Model and noise figure

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the noise figure of this clocked circuit comes from a model. The
Python model of the kernel (`muniir/model.py`) follows "Selectivity Versus
Noise Trade-Offs in Resistively Driven Passive Switched-Capacitor Infinite
Impulse Response Low-Pass Filters" (Plompen et al., IEEE Transactions on
Circuits and Systems I, 2025). Its state is the voltage of every capacitor
(ten rotating, six history, the two input nodes, both followers' outputs and
both ADC capacitors), as in the paper's Section II-B. Each 6.25 ns slot is the
RC network of the switches that are on, with their measured resistance and
on-time, and its matrix exponential gives the slot's state matrix. A sampling
gate conducts for its own measured window, centred in the on-time, and on
opening it adds its measured channel charge to the rotating capacitor in
proportion to the capacitor's voltage. Ten slots make the period of the
cross-swap, and the switch schedule is read from `spice/kernel.spice` itself.
The gain is the periodic steady state under a tone (Section II-D), read from
the ADC capacitors at the instants that the ADC opens, times the ADC switch's
own held gain. The noise is the state covariance driven by the white noise of
the source, the sampling and sharing switches, the followers and the ADC
switch, summed over the period, so every clock harmonic is folded in (Section
II-E). The followers' flicker noise is added at baseband. The noise figure is
the paper's eq. (22): all output noise over the source's own, referred
through the gain. The source is two 2.5 kohm resistors at 290 K and every
device is at the corner's temperature. The figure for the band is the noise
factor averaged on ten even steps from 0.1 to 1 MHz, in dB. The ADC's kT/C on
its own 1 pF belongs to the ADC and is left out, and it is reported beside the
figure.

The model takes its parameters at each corner from the `model` bench's own
block runs (`muniir/model_runs.py`): the switches' resistance at the common
mode, the charge that a sampling gate leaves, the total capacitance of every
rotating and history node of the extracted kernel at the corner and of its two
input nodes with every switch open, the on-time, gap and delay of the phases
from a run of the clock generator loaded by the extracted kernel, the
follower's gain, output pole, load and input capacitance from `.ac`, and its
input-referred noise from `.noise` (two followers on one mirror, so the
mirror's common noise drops out, as it does in the macro). A sampling run
replays one pulse of each of the ten gate lines, and one of the ADC's track,
from that clock run. Each line drives two pairs of sampling gates through
2.5 kohm onto ideal nodes of the rotating capacitance: one pair keeps its
node's step with the source at `vcm`, which gives the window, and the other
starts at the source's own level, which gives the channel charge. The track
drives the harness's ADC samplers, which give the held gain. The same bench
makes a short tone run of the extracted kernel with the clock generator,
followers and ADC samplers (three tones, no sequencer, history nodes started
at `vcm`), and the agreement rows compare the model's gain with it.

All figures below are from run model-e0f70f8 (`model` bench, kernel
extracted, other blocks on their schematics) unless a row names another run,
and every noise figure is a model estimate.

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| noise_figure, model estimate (dB) | at most 9 | 8.64 | 8.24 | 9.04 | model, missed at fast |
| noise_figure_stretch, model estimate, stretch (dB) | at most 7 | 8.64 | 8.24 | 9.04 | model, missed |
| model_gain_250k, model against transistors (dB) | at most 0.5 | 0.038 | 0.041 | 0.055 | model and schematic + extraction |
| model_gain_1m (dB) | at most 0.5 | 0.007 | 0.003 | 0.014 | model and schematic + extraction |
| model_gain_2m (dB) | at most 0.5 | 0.032 | 0.024 | 0.029 | model and schematic + extraction |
| noise_optimum, Zeq/Rs at the least noise figure | 1.5 to 1.9 | 1.76 | | | model at the reference conditions, CI-37f9b23 |

The noise figure misses its row at fast by 0.04 dB, and the row stands in
`signoff/pending`. Run CI-37f9b23 gave 8.45, 8.11 and 8.82 dB with the model
that took every sampling gate as on for the whole phase width and had no
input nodes. That model put the kernel's in-band gain 0.2 to 0.3 dB above the
transistors (next section), while the switches' kT/C noise is the same in
both, so it referred the noise to too high a gain. The smaller sampling
capacitor (1.8 pF a node, Ch re-tuned, about 0.7 dB less in the model) is
the fix, and it needs a second MIM size in the layout.

The noise factor splits as follows (each part in dB of its share of the noise
factor, model estimate):

| part | tt | slow | fast |
|---|---|---|---|
| source, with its folded images | 0.43 | 0.55 | 0.45 |
| sampling switches | -7.5 | -7.9 | -6.7 |
| sharing switches | 6.36 | 6.00 | 6.74 |
| followers, white and flicker | 2.29 | 1.44 | 2.96 |
| noise figure without the followers (dB) | 7.49 | 7.22 | 7.81 |
| ADC's kT/C, left out of the figure | 16.4 | 15.9 | 16.8 |
| noise figure with the ADC's kT/C (dB) | 17.0 | 16.6 | 17.4 |

The input nodes take part of the source's wideband noise off before it
folds, and the sampling gate's own noise now charges them too, which is why
the source's part fell and the sampling gates' part rose against run
CI-37f9b23. Their sum moved by about 4 % at tt.

The parameters that the block runs gave:

| parameter | tt | slow | fast |
|---|---|---|---|
| sampling switch, share switch at vcm (ohm) | 68.8, 138.0 | 77.8, 156.8 | 63.4, 126.9 |
| rotating node, total (pF) | 2.238 | 2.493 | 1.995 |
| history nodes, total (pF) | 44.44 to 44.59 | 49.68 to 49.82 | 39.50 to 39.64 |
| input node, every switch open (pF) | 0.345 | 0.357 | 0.331 |
| phase on-time, gap (ns) | 5.62, 0.63 | 5.23, 1.02 | 5.77, 0.47 |
| sampling gate's window, `t_sample_s` (ns) | 5.42 | 4.94 | 5.60 |
| sampling gate's charge, of its node's voltage, `sample_injection` (%) | 0.86 | 0.53 | 1.59 |
| ADC sampler's held sample over its input, `adc_gain` | 1.0029 | 1.0024 | 1.0038 |
| follower gain, output pole (MHz) | 0.985, 6.75 | 0.983, 6.95 | 0.985, 6.96 |
| follower output common mode (V) | 1.129 | 1.265 | 1.011 |
| follower input-referred white noise (nV/rtHz), flicker corner (kHz) | 2.99, 48 | 2.35, 59 | 3.51, 40 |
| charge left by a sampling gate (fC) | -21.1 | -16.0 | -23.1 |
| Zeq/Rs of the design | 1.12 | 1.00 | 1.25 |

### Agreement with the transistors

The agreement rows compare the model's held samples with the `model`
bench's own tone run: -7.32, -10.08 and -20.82 dB at 250 kHz, 1 MHz and
2 MHz at tt, within 0.03 dB of the whole macro's tones bench. In the same run
the bench reads ch3 and the followers' outputs at the ADC's instants, and
prints the model less the transistors there (`diff_ch3_*`, `diff_out_*`), so
that a difference can be placed in the kernel, the followers or the ADC's
sampler. Model less transistors, in dB, run model-e0f70f8:

| read at | tt: 250 kHz, 1 MHz, 2 MHz | slow | fast |
|---|---|---|---|
| ch3, the kernel's output | +0.037, +0.002, +0.012 | +0.042, -0.000, +0.015 | +0.054, +0.007, +0.001 |
| followers' outputs | +0.038, +0.006, +0.031 | +0.041, +0.003, +0.023 | +0.054, +0.014, +0.028 |
| held ADC samples (agreement rows) | +0.038, +0.007, +0.032 | +0.041, +0.003, +0.024 | +0.055, +0.014, +0.029 |

Run CI-37f9b23 had the model 0.26, 0.09 and 0.12 dB above the transistors at
tt, and 0.22 and 0.30 dB at 250 kHz at slow and fast. Nearly all of it was in
the kernel, and most of it came from the sampling gates. The clock
generator drives the drawn kernel's phase lines with 310 to 427 ps edges
(10 to 90 %), and a transmission gate at `vcm` conducts well enough to matter
against the source's 2.5 kohm only once its nfet has some overdrive, which is
well past half swing on the rising edge and well before it on the falling
one. So the gate conducts for less than the phase's width at half swing: at
tt a gate on a replayed p0s0 pulse of 5.61 ns keeps 0.390 of its node's step
once its channel charge is taken out, where 5.61 ns through 2.57 kohm onto
2.24 pF would keep 0.376, so it conducts for about 5.41 ns. The inverting
kernel's in-band gain rests on that window, because its low-frequency gain is
tanh(a/2) with a the window over (Rs + Ron) Cs, and 3.5 % off the window takes
about 0.26 dB off the gain. The window is 0.20, 0.30 and 0.17 ns shorter
than the on-time (tt, slow, fast).

Three smaller terms come from the same block runs. The gate's channel
charge leaves the node 0.5 to 1.6 % above the level it sampled, which raises
the gain. Each input node carries 0.33 to 0.36 pF of gate diffusion and
wiring, which shares charge with every capacitor that a gate connects to it.
The ADC's switch leaves each held sample 0.24 to 0.38 % above the follower's
output. The agreement at 250 kHz as each term is added (model less
transistors, dB):

| model | tt | slow | fast |
|---|---|---|---|
| run CI-37f9b23's terms | +0.258 | +0.218 | +0.296 |
| with the sampling gates' window | -0.004 | -0.226 | +0.087 |
| and their channel charge | +0.052 | -0.194 | +0.194 |
| and the input nodes | +0.013 | +0.021 | +0.022 |
| and the ADC sampler's held gain (model-e0f70f8) | +0.038 | +0.041 | +0.055 |

The window alone would leave the model far under the transistors at slow and
above them at fast. Only with the input nodes does it agree within 0.03 dB at
every corner, which is the evidence that they belong in the model.

What stays, 0.04 to 0.055 dB at 250 kHz and at most 0.03 dB at 1 and 2 MHz,
sits in the kernel: at ch3 the model is 0.037 to 0.054 dB above the
transistors at 250 kHz, and the followers and the ADC's sampler add at most
0.03 dB at any tone. It is a difference of the kernel's low-frequency gain
and not of the tone fit. A DC run of the drawn kernel alone at tt, on phases
replayed from the model bench's clock run, with 10 mV differential held for
2 us and no tones, settled at ch3 to 0.4379 of the input, against 0.4400 in
the model with every term above (0.04 dB). That run was made once outside
the bench, with the model bench's tt netlists. Its cause has not been
isolated. Terms that the model leaves out are the share gates' own channel
charge (an isolated share gate at tt leaves the rotating node 0.22 % above
the level it shared) and the sampling gate's charge when it opens onto the
input node rather than onto an ideal source.

The follower's gain in these runs is 0.985, and in the tone run the
followers give the model's gain from ch3 to their outputs within 0.007 dB at
250 kHz and 1 MHz and within 0.03 dB at 2 MHz. The follower block bench's `follower_gain`
of 0.969 is taken with another load. Its ADC sampler is reset to vdd/2
between samples, which draws about 1 pF times 32 MHz (32 uS) against the
follower's 2.64 mS, so 0.985 times 0.988 gives 0.973, and at 500 kHz the
output pole takes 0.3 % more. The harness's sampler in the whole-filter
benches keeps its last sample instead, so the gains above are those of an
ADC that does not reset its capacitor. By the same estimate, not simulated,
one that does would lower them by about 0.1 dB.

### ADC sampler size

The ADC's own sampling capacitor adds its kT/C to the filter's noise, and the
noise figure row leaves it out. The table gives the noise figure with it
included, for a sampler of 1, 2, 4 and 8 units of the harness's 1 pF MIM, to
size the ADC. Each sampler's switch is scaled with its capacitor, so that it
tracks with the harness's 3 ns time constant for half of each 31.25 ns
period, and it keeps its last sample between tracks as the harness's does.
Figures `nf_adc_1pf_db` to `nf_adc_8pf_db` of the `model` bench, model
estimate, run model-e0f70f8:

| ADC sampler | tt | slow | fast |
|---|---|---|---|
| none (the noise_figure row) | 8.64 | 8.24 | 9.04 |
| 1 pF | 17.03 | 16.56 | 17.45 |
| 2 pF | 14.62 | 14.15 | 15.01 |
| 4 pF | 12.60 | 12.15 | 12.97 |
| 8 pF | 11.07 | 10.63 | 11.42 |

Each doubling halves the sampler's own part, so the gain from a larger
capacitor shrinks as the filter's own noise takes over. At 8 pF the ADC still
adds 2.4 dB at tt.

![noise figure against frequency](noise_figure.png)

The model's noise figure against frequency at the three corners, with the
band over which the row takes its mean. Above the band the gain falls and the
folded noise does not, so the figure rises steeply. Drawn by `python3
doc/plots.py RUN --out doc` from `model/CORNER/model_curves.csv` of run
CI-37f9b23.

![noise figure against Zeq/Rs](sweep.png)

The sampling capacitor swept with Ch re-tuned for 1 MHz. At the reference
paper's conditions (switch resistance 0.02 Rs, spot figure at 100 kHz, every
device at 290 K, no gap between slots, the `sweep` bench) the least noise
figure, 5.09 dB, falls at Zeq/Rs = 1.76, as the paper's Fig. 9 has it for the
inverting topology (near 1.7 and 4.9 dB). At this design's own conditions
(switches, gaps, parasitics and followers at tt, averaged over the band, from
the `model` bench of run CI-37f9b23) the curve is flatter and its least value,
6.95 dB, falls at 2.4. The design sits at 1.12, where the figure is about 1.5 dB higher: a
smaller sampling capacitor trades rejection for noise figure (about 0.7 dB
better and 1.5 dB less rejection at 1.8 pF a node), but the kernel is drawn
with 1 pF units and would need another unit size.

A planted fault checks that the model follows the circuit: with the
follower's current source drawn as one mirror unit instead of twenty, the
`model` bench of run CI-37f9b23 gave 12.5, 12.8 and 13.1 dB (tt, slow, fast), and the
agreement rows still hold, because the model takes the starved follower's
pole and noise from its own block runs.

## Sequencer flow

The sequencer goes through the stock OpenROAD flow on sky130hd
(`make seq-flow`, design files in `flow/sequencer/`, described in
`doc/sequencer_flow.rst`), timed at 160 MHz at ss_n40C_1v60 and ff_100C_1v95
with a 5 % on-chip variation derate. Figures from the `seq_flow` bench of run
CI-37f9b23:

| row | limit | value |
|---|---|---|
| sequencer_route, detailed-route violations | 0 | 0 |
| sequencer_setup, worst setup slack (ns) | at least 0 | 0.78 |
| sequencer_hold, worst hold slack (ns) | at least 0 | 0.17 |
| sequencer_derate, derate applied (%) | at least 5 | 5 |
| leakage at ff_100C_1v95, from the flow's power report (uA) | | 0.57 |

## Plots

`doc/plots.py` draws every plot of this datasheet from a run's spec folder:

```
python3 doc/plots.py build/signoff/muniir/spec --out doc
make plots RUN=build/signoff/muniir/spec
```

| plot | drawn from |
|---|---|
| `gain.png` | `tones/CORNER/tones.dat`, and `model/CORNER/model_curves.csv` unless `--no-model` |
| `wake.png` | `wake/tt/wake.dat` and `ready_us` in `wake/tt/run.log` |
| `noise_figure.png` | `model/CORNER/model_curves.csv` |
| `sweep.png` | `sweep/tt/sweep.csv` and `model/tt/sweep_design.csv` |

Without `--no-model` the script stops with an error when a model file is
missing, and it reads every input before it writes any plot.
