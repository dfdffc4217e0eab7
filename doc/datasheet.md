# muniir datasheet

muniir is a SKY130 hard macro that filters the baseband of a low-power radio
receiver. It is placed between a passive mixer and an ADC and contains no
amplifier in the signal path. The filter is a fully differential passive
switched-capacitor IIR low-pass of the charge-rotating kind with feedback
factor -1, 1 MHz wide, with output samples at 32 MHz. A pin `bw` selects a
second bandwidth of 2 MHz for the wider channel of a 2 Msym/s mode.

Five pairs of rotating capacitors (two 16.8 um MIM units each, 1.35 pF a node
with its switches and wiring at tt) take turns at sampling the input, one pair
in each 6.25 ns slot of the 160 MHz clock. Each capacitor then shares charge
with three history capacitors of its half and crosses to the other half for
its next journey, which inverts its residue and gives the complex pole pair.
Each history capacitor is a fixed part of 10 MIM units of 22.5 um on its node
and a switched part of 11 units behind a mode transmission gate. Both parts,
23.4 pF a node at tt with the wiring and switches, set the 1 MHz mode, and
the fixed part alone, 11.3 pF, the 2 MHz mode. A pfet source follower per half,
150 uA on 60 pF of MIM, drives the ADC's sampler from the last history
capacitor. The macro powers down between receive slots, and a wake sequencer
written in SystemVerilog brings it back in 282 clock cycles (1.76 us).

## Block diagram

```
                 +-------------------------- kernel --------------------------+
 vinp o--------->| sampling TGs --> 10 rotating Cs of 1.35 pF, cross-swapped  |       follower
 vinn o--------->| share TGs -----> Ch1, Ch2, Ch3 of 23.5 pF in each half     |-ch3p-> 150 uA -o voutp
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
| bw | input | CMOS | bandwidth: low for the 1 MHz mode, high for the 2 MHz mode; read as each wake starts |
| rst_n | input | CMOS, active low | clears the sequencer at once, release synchronised to `clk` |
| ready | output | CMOS, 0 to vdd | high once the output has settled after a wake |
| ibias | input | 10 uA drawn out of the pin to vss | reference of the followers' mirror, its leg opened in power-down |
| vcm | output | vdd/3 (0.6 V at 1.8 V), 20 kohm Thevenin once ready | common mode for the mixer's output and the source, 20 pF inside; it must carry no DC load, since 1 uA moves it by 20 mV |
| vdd | supply | 1.62 to 1.98 V | supply of every block |
| vss | ground | 0 V | |

The output common mode is `vout_cm_v` of the follower block bench in run
CI-4f7c9b1 (below). The source's common mode must be taken from `vcm`, since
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
| settle | 1 | 0 | 0 | 1 | 0 | 240 cycles (1.5 us) |
| ready | 1 | 0 | 0 | 1 | 1 | until `en` falls |

The bandwidth is a second, independent mode. Each history capacitor is a fixed
part (10 MIM units of 22.5 um) on the history node and a switched part (11
units) behind a mode transmission gate. The sequencer takes `bw` on every clock
edge of power-down, the last being the edge that starts the wake, and shows it
on its registered output `wide` from the edge that ends precharge until the
next power-down. The interface inverters drive the six mode gates from `wide`.

| bandwidth mode | `bw` at the start of the wake | `wide` | mode gates | history on each node |
|---|---|---|---|---|
| 1 MHz | low | 0 | on | both parts |
| 2 MHz | high | 1 from the end of precharge | off after precharge | fixed part alone |

The mode gates are on in power-down and through every precharge in both modes,
so the parked switched part always starts a wake at `vcm`. A change of `bw`
while awake acts only at the next wake, never in a receive slot. Each gate
(nfet 60/0.15 um, pfet 30/0.35 um, six legs of the share switch) settles its
switched part with a time constant of at most 0.6 ns at slow (row
`mode_gate_tau`), against the 5 ns for which a history node shares charge in
each slot. Ready comes after the same 282 clock cycles in both modes.

In power-down the clock is stopped at the macro's input, the clock generator
holds every phase low, the history pairs are shorted, and the bias leg and the
divider are off. When `en` rises, a two-flop synchroniser passes it to the
state machine. Precharge then pulls the six history nodes to `vcm` through a
leg of 156 to 199 ohm (`pre_ohm` of the divider bench at fast and slow) while
the pair shorts stay closed. The leg brings the history load from 0 V to
within 0.15 % of vdd/3 at tt, 0.87 % at slow and 0.46 % at fast, most of it
the leg's own ratio error (`pre_err_pct`). The switch clocks already run in
precharge, so every rotating capacitor starts at the common mode. Settle opens
the shorts and lets the filter reach its steady state, and `ready` rises at
the end of it.

Once precharge ends, a keeper of 20 uA at tt (three 30 kohm res_high_po
units, switched by `div_en`) holds `vcm`. The precharge leg reaches `vcm`
through a tap switch, an nfet whose source sits at `vcm`, so it opens before
the leg's own switches at either end, and the charge of their switching stays
on the idle leg. After precharge the kernel's own common mode settles for a
few microseconds through the keeper's 20 kohm, and `vcm` stays within 7.1 mV
of vdd/3 at tt and slow and 11.0 mV at fast once ready (row `vcm_hold`).

The settle count matches the measured settling. From the end of precharge
the held output with a DC input overshoots by 1.7 % about 0.8 us later,
comes within 1 % after 0.95 us and within 0.1 % after 1.15 us, and stays
within 0.03 % from 1.3 us. Those figures come from the `wake` deck at tt
with the former 320-cycle settle, run to 2.5 us under a 0.5 ns step ceiling,
each held sample against the mean of the last eight. 240 cycles leave `ready`
0.2 us after that.

`clk` must run for the whole wake, since the sequencer counts its cycles. At
160 MHz, `ready` rises 1.764 us after `en` at each corner (row `ready_time`
below), and 3 us after `en` the output is within 0.01 % of its final value.

A low `en` or `rst_n` returns every flop to power-down without a clock edge,
so the radio may stop `clk` together with `en`. A short `en` pulse, or an `en`
drop during precharge or settle, never raises `ready`, and the next wake
starts from the beginning.

![wake transient](wake.png)

The held differential output of the `wake` bench at tt, with 100 mV
differential DC at the source, from `spice/muniir.spice` with schematic blocks
and the extracted kernel. The bench does not write `ready` into `wake.dat`, so
its rising edge is marked where the deck's own measure (`ready_us` in the run's
log) found it. Drawn by `python3 doc/plots.py RUN --out doc` from the spec
folder of run CI-6ebe2a0.

## Runs and netlists

Every value below comes from run CI-6ebe2a0 unless its row or its section
names another run. Commit 6ebe2a0 changed the divider alone (a 20 uA keeper
and a tap switch on the precharge leg) and added the `power` bench. Commit
d1cd8eb had changed no circuit from 4f7c9b1, only the windows of the `tones`,
`thd` and `wake` decks and of the kernel-alone bench, and the model's tone
runs (no bench clock). Neither the model's runs, the block benches other than
the divider's, nor the kernel alone hold the divider, so the sections that
still name run CI-4f7c9b1 (printed figures and the model's parameters) are
of the same blocks.

| run | command | commit |
|---|---|---|
| CI-6ebe2a0 | `.ci/run` on a clean clone with an empty HOME, on eight cores, as CI-4f7c9b1, with the `power` bench | 6ebe2a0 |
| CI-d1cd8eb | `.ci/run` on a clean clone with an empty HOME, on eight cores, as CI-4f7c9b1 | d1cd8eb |
| CI-4f7c9b1 | `.ci/run` on a clean clone with an empty HOME, on eight cores, which runs `signoff run signoff/muniir.toml` (with the `model`, `model_noise`, `sweep` and `seq_flow` benches) and `signoff run signoff/kernel.toml` | 4f7c9b1 |
| wide-6ebe2a0 | the 2 MHz mode's whole-filter decks `tones_wide` and `wake_wide` at tt, slow and fast, as `make wide-corners` runs them | 6ebe2a0 |
| mismatch-14a5c44 | `make mismatch`, 30 fixed-seed samples of the offset bench at slow and at fast | 14a5c44 |
| crossings-6da797e | `make crossings`, each block's shortest bench at four crossings of the corner ranges | 6da797e |

Runs mismatch-14a5c44 and crossings-6da797e were made on the design
before the 2 MHz mode, with one history capacitor of 22 units of 22.21 um a
node and no mode gates, and have not been repeated.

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

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 0.988 | 1.035 | 0.951 | schematic + extraction |
| rejection, 250 kHz over 5 MHz (dB) | at least 30 | 35.2 | 34.6 | 35.3 | schematic + extraction |
| function_tt, rejection at tt (dB) | at least 30 | 35.2 | | | schematic + extraction |
| thd at 500 kHz (dBc) | at most -50 | -64.3 | -59.1 | -76.8 | schematic + extraction |
| offset, mean -3 sigma to mean +3 sigma of 30 samples (mV) | -6 to 6 | -1.58 to +1.60 | (-1.67 to +1.42) | (-1.65 to +1.41) | schematic + extraction |
| settling, error 3 us after `en` (%) | at most 1 | 0.0021 | 0.0081 | 0.0008 | schematic + extraction |
| ready_time, `en` to `ready` (us) | at most 3 | 1.764 | 1.764 | 1.764 | schematic + extraction, RTL in d_cosim |
| active_power (mW) | at most 1.5 at tt | 1.22 | (1.00) | (1.48) | schematic + extraction |
| active_power_range, tt transistors (mW) | at most 1.5 at 1.62 and 1.98 V, -40 and 85 C | 1.005 at 1.62 V, -40 C; 1.035 at 1.62 V, 85 C; 1.406 at 1.98 V, -40 C; 1.454 at 1.98 V, 85 C | | | schematic + extraction |
| standby_current, stretch (uA) | at most 1 at fast | (-0.07) | (0.05) | 0.19 | schematic + extraction |
| sequencer_bench (failures) | 0 | 0 | | | RTL |
| sequencer_reset (unknown outputs) | 0 | 0 | | | RTL |

The offsets at slow and fast are from run mismatch-14a5c44, on the design
before the 2 MHz mode. The thd row is taken with 700 mVpp of source EMF,
which leaves 329.5, 317.1 and 348.0 mVpp differential on the input
pins (row `thd_input`). THD is taken over one period of 500 kHz from 55 ns
after ready, as the tones are. Where that period starts moves the reading
without a trend: the thd deck of commit b717d9b's design, run to 4.5 us at tt
and slow (schematic + extraction), read -64.25, -64.13, -63.68, -63.05 and
-64.37 dBc at tt and -58.41, -58.24, -57.67, -57.19 and -57.97 dBc at slow
for starts of 1.85, 1.9, 2.0, 2.2 and 2.5 us. Active power is vdd
times the macro's supply current with the 10 uA reference counted twice, once
in that current, where the bias mirror draws it, and once more for the circuit
that makes it. The `tones` bench gives it at each corner while filtering. The
`power` bench gives it with typical transistors and passives at 1.62 and
1.98 V and at -40 and 85 C, over eight cross-swap periods (0.5 us) from 50 ns
after `ready`, in the 1 MHz mode with the tones bench's source, clock and
samplers. Standby at tt and slow is within the bench's resolution of
zero: the average over 30 clock periods reads a few hundredths of a uA either
side of it. The bench simulates the sequencer in Icarus, so its flip-flops'
leakage comes from the sequencer's flow: 0.62 uA at ff_100C_1v95
(`seq_flow.leakage_fast_ua`), which makes about 0.81 uA of standby at fast
for the whole macro, under the 1 uA stretch limit.

### Project rows

Limits from `signoff/muniir.toml`. These hold the budgets that the
specification rows rest on.

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| thd_input, tone on the pins (mVpp) | at least 300 | 329.5 | 317.1 | 348.0 | schematic + extraction |
| clock_gap_min (ns) | at least 0.25 | 0.472 | 0.693 | 0.372 | schematic, extracted load |
| clock_gap_max (ns) | at most 1.0 | 0.504 | 0.748 | 0.393 | schematic, extracted load |
| clock_edges, 10-90 % at the switch gates (ps) | at most 200 | 158 | 185 | 158 | schematic, extracted load |
| clock_reopened (phases) | 0 | 0 | 0 | 0 | schematic, extracted load |
| follower_gain at 500 kHz | at least 0.9 | 0.964 | 0.963 | 0.964 | schematic |
| follower_hd3 at 80 mVpp (dBc) | at most -60 | -96.1 | -89.0 | -100.0 | schematic |
| follower_headroom (V) | at least 0.3 | 0.695 | 0.378 | 0.992 | schematic |
| divider_vcm, against vdd/3 (%) | -1 to 1 | -0.06 | -0.12 | 0.01 | schematic |
| bridge_levels, worst pin from its rail (% of vdd) | at most 1 | 0.00000 | 0.00000 | 0.00002 | schematic |
| pin_edges, rise of `pre` with the divider's inputs (ps) | at most 200 | 130 | 180 | 113 | schematic |
| vcm_hold once ready (mV) | at most 15 | 7.1 | 7.1 | 11.0 | schematic + extraction |
| standby_again, after `en` falls, stretch (uA) | at most 1 at fast | (-0.04) | (0.08) | 0.24 | schematic + extraction |
| noise_figure_blocks, model estimate (dB) | at most 9 | 7.74 | 7.05 | 8.32 | model |
| mode_gate_tau, a switched part through its mode gate (ns) | at most 0.6 | 0.309 | 0.494 | 0.235 | schematic gate, extracted kernel |

`noise_figure_blocks` is the noise figure of the same model from the same
block runs as the `noise_figure` row, computed by the short `model_noise`
bench without the tone run that the agreement rows need. The follower fault
is aimed at it, so that it reruns only the block runs at each corner.

### 2 MHz mode

The project's own rows, with the specification's limits carried over at
twice the frequency. The whole filter's two decks (`wide/wide.toml`,
`tones_wide` and `wake_wide`) run outside CI in run wide-6ebe2a0, since even
at tt alone they would put CI over its 100 minutes on two cores. In CI the
drawn kernel alone and the model hold the mode at every corner.

| row | limit | tt | slow | fast | netlist, run |
|---|---|---|---|---|---|
| f3db_wide (MHz) | 1.8 to 2.2 | 1.944 | 2.046 | 1.880 | schematic + extraction, wide-6ebe2a0 |
| rejection_wide, 500 kHz over 10 MHz (dB) | at least 30 | 39.7 | 38.9 | 39.6 | schematic + extraction, wide-6ebe2a0 |
| settling_wide, error 3 us after `en` (%) | at most 1 | 0.0014 | 0.0043 | 0.0012 | schematic + extraction, wide-6ebe2a0 |
| thd_wide at 1 MHz (dBc) | at most -50 | -59.7 | -54.3 | -63.8 | schematic + extraction, wide-6ebe2a0 |
| thd_wide_input, tone on the pins (mVpp) | at least 300 | 337.2 | 324.0 | 355.8 | schematic + extraction, wide-6ebe2a0 |
| kernel f3db_wide (MHz) | 1.8 to 2.2 | 2.049 | 2.137 | 1.971 | extraction |
| model_f3db_wide (MHz) | 1.8 to 2.2 | 1.895 | 2.005 | 1.827 | model |
| model_rejection_wide (dB) | at least 30 | 38.5 | 38.1 | 38.3 | model |
| noise_figure_wide, 0.2 to 2 MHz (dB) | at most 9 | 7.56 | 6.88 | 8.14 | model |
| model_gain_wide_500k (dB) | at most 0.5 | 0.023 | 0.028 | 0.010 | model and schematic + extraction |
| model_gain_wide_2m (dB) | at most 0.5 | 0.105 | 0.106 | 0.091 | model and schematic + extraction |
| model_gain_wide_4m (dB) | at most 0.5 | 0.214 | 0.122 | 0.273 | model and schematic + extraction |

The thd_wide row is taken with 700 mVpp of source EMF, as the thd row is.
Its least margin, 4.3 dB at slow, is the third harmonic's: at tt the second
to fifth harmonics read -91.1, -59.8, -96.3 and -78.5 dBc (a joint fit of the
first five harmonics to the held samples of run wide-6ebe2a0). The whole filter
sits 5 % below the kernel alone in this mode (1.944 against
2.049 MHz at tt), against about 1 % in the 1 MHz mode, because the
followers' output pole near 5.3 MHz and the ADC's sampling take more off a
wider response. The fixed part was sized so that the kernel alone at slow
and the whole filter at fast sit at equal distances from the row's limits.

Gain of the whole macro in the 2 MHz mode, from `tones_wide` (eight 10 mVpp
tones on the 500 kHz grid, fitted over 2 us from 55 ns after ready), run
wide-6ebe2a0:

| corner | 500 kHz | 1 MHz | 1.5 MHz | 2 MHz | 2.5 MHz | 3 MHz | 4 MHz | 10 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -4.17 | -4.63 | -5.63 | -7.36 | -9.73 | -12.48 | -18.18 | -43.84 |
| slow | -5.09 | -5.44 | -6.29 | -7.88 | -10.18 | -12.89 | -18.56 | -44.00 |
| fast | -3.45 | -3.98 | -5.09 | -6.88 | -9.27 | -11.99 | -17.63 | -43.10 |

![gain against frequency, 2 MHz mode](gain_wide.png)

The same gains at tt, slow and fast, computed from each corner's
`tones_wide.dat` by the post script's own fit, with the model's gain in the
2 MHz mode (lines, `model/CORNER/model_curves_wide.csv` of run CI-6ebe2a0), and the tones of run wide-6ebe2a0.
Drawn by `make plots`.

### Clock generator

The clock generator drives twenty phase lines, the ten gated phases in true
and complement form, each into the gates of eight transmission gates spread
across the kernel. Its block bench (`benches/blocks/clockgen.sp`) loads the
lines with the drawn kernel itself. The deck instantiates `kernel`, and
because the kernel has its `layout` key, signoff simulates the extraction of
`build/layout/kernel.gds` that it makes for that run, so a redrawn kernel is
picked up without any change to the bench. Each line then carries its switch
gates, its wiring and its coupling to the other lines as drawn. The kernel's
signal nodes are held at vdd/3, precharge and the pair shorts are off, and
the 50 fF wire estimate from the generator to the kernel's edge
(`spice/wire_loads.spice`) stays on each line until the generator and the top
are drawn. Only the generator is on the measured supply.

| figure | tt | slow | fast |
|---|---|---|---|
| gap between consecutive phases, `gap_min_ns` to `gap_max_ns` (ns) | 0.472 to 0.504 | 0.693 to 0.748 | 0.372 to 0.393 |
| slowest 10-90 % edge, `edge_max_ps` (ps) | 158 | 185 | 158 |
| power, `power_mw` (mW) | 0.603 | 0.478 | 0.763 |
| supply current with `run` low, `idle_ua` (uA) | -0.0004 | 0.0007 | 0.155 |

The output stages of the drivers were sized on this load: an 11 um nfet and
a 56 um pfet on the true line (the pfet is 0.18 um long because it is off in
power-down) and 10 um and 38 um on the complement, with each stage before
them scaled for a fan-out of three to five. On the estimated loads of the
first design the edges were 334, 427 and 310 ps once the drawn kernel was
attached. The gap is timed by the ready detector, a `nor3` whose three-pfet
stack raises the ready inputs of two drivers' enable nands once the previous
phase is seen off. Its pfets are 1.5 um wide, which places the gap between
0.37 ns at fast and 0.74 ns at slow, well inside 0.25 to 1.0 ns.

### Drawn kernel

Limits from `signoff/kernel.limits.toml`, run by `signoff run
signoff/kernel.toml`.

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| f3db (MHz) | 0.9 to 1.1 | 1.000 | 1.042 | 0.960 | extraction |
| f3db_wide, the project's own row, 2 MHz mode (MHz) | 1.8 to 2.2 | 2.049 | 2.137 | 1.971 | extraction |
| rejection, printed (dB) | | 32.0 | 31.7 | 32.2 | extraction |
| rejection_wide, printed, 500 kHz over 10 MHz (dB) | | 31.9 | 31.6 | 32.0 | extraction |
| DRC errors, KLayout and Magic | 0 | 0 | | | layout |
| LVS | match | match | | | layout and schematic |
| area, `kernel.area_um2` (um2) | | 2.5291e5 | | | layout |

The kernel measures 391 um by 646 um. Its rejection is lower than that of the
whole macro because the followers' output pole near 5.3 MHz and the ADC's
sampling add to the whole macro's. Each rotating node carries at most 112.4 fF
besides its two MIM units in the extraction (`rotating_max_ff` of
`kernel_tones`), so its total capacitance Cs is 1.35 pF at tt.

![kernel layout](kernel_layout.png)

The kernel's layout, drawn by `make layout-png` at commit 684723b from
`build/layout/kernel.gds`. The layout script has not changed since.
`doc/layout.rst` describes the floorplan.

### Gain

Gain of the whole macro from the source EMF to the held ADC samples, from the
`tones` bench (eight 10 mVpp tones at once, fitted over 3 us from 55 ns after
ready), on schematic + extraction.

| corner | 250 kHz | 500 kHz | 750 kHz | 1 MHz | 1.25 MHz | 1.5 MHz | 2 MHz | 5 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | -4.17 | -4.65 | -5.65 | -7.25 | -9.37 | -11.77 | -16.74 | -39.32 |
| slow | -5.10 | -5.47 | -6.33 | -7.81 | -9.88 | -12.27 | -17.25 | -39.73 |
| fast | -3.47 | -4.02 | -5.12 | -6.80 | -8.95 | -11.35 | -16.28 | -38.73 |

The window starts 1.55 us after precharge ends. The fit takes each tone by
least squares, so the window need not hold whole periods of the 250 kHz grid:
on the records of run CI-4f7c9b1, which ran to 5.85 us, a 3 us window read every
gain within 0.012 dB, the rejection within 0.017 dB and the -3 dB frequency
within 1 kHz of the 4 us window used before, at each corner.

![gain against frequency](gain.png)

The same gains at tt, slow and fast, computed from each corner's `tones.dat`
by the tones post script's own fit. Drawn by `python3 doc/plots.py RUN
--out doc` from the spec folder of run CI-6ebe2a0, with the model's gain
(lines, `model/CORNER/model_curves.csv`) beside the tones (markers).

### Further printed figures

These are printed by the benches of run CI-4f7c9b1 and are held by no row.

| figure | tt | slow | fast | netlist |
|---|---|---|---|---|
| follower output common mode, `vout_cm_v` (V) | 1.105 | 1.242 | 0.988 | schematic |
| follower gm (mS) | 2.09 | 2.41 | 1.92 | schematic |
| follower output pole on 60 pF and the sampler (MHz) | 5.21 | 5.34 | 5.38 | schematic |
| follower input capacitance (fF) | 109 | 98 | 113 | schematic |
| divider keeper current (uA), run CI-6ebe2a0 | 21.7 | 18.0 | 26.7 | schematic |
| gain at 500 kHz in the thd bench, 700 mVpp EMF (dB), run CI-6ebe2a0 | -4.65 | -5.48 | -4.02 | schematic + extraction |

### Crossings and mismatch

Run crossings-6da797e took each block bench and the kernel-alone bench to four
crossings of the corner ranges: slow transistors at 1.98 V and -40 C, fast
transistors at 1.62 V and 85 C, and the slow and fast corners with their
resistors and capacitors swapped. Every row held at every crossing. The kernel
alone gave 0.979 to 1.022 MHz, and the follower's headroom was least at ss with
low passives (0.378 V). Run mismatch-14a5c44 gave a sigma of 0.52 mV at slow
and 0.51 mV at fast, with the ranges given in the offset row above.
`doc/corners.rst` holds both tables.

## Model and noise figure

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the noise figure of this clocked circuit comes from a model. The
Python model of the kernel (`muniir/model.py`) follows "Selectivity Versus
Noise Trade-Offs in Resistively Driven Passive Switched-Capacitor Infinite
Impulse Response Low-Pass Filters" (Plompen et al., IEEE Transactions on
Circuits and Systems I, 2025). Its state is the voltage of every capacitor
(ten rotating, six history, in the 1 MHz mode the six switched parts of the
history capacitors, the two input nodes, both followers' outputs and both ADC
capacitors), as in the paper's Section II-B. Each 6.25 ns slot is the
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

The block runs' decks are plain ngspice decks in `benches/model/` (clock,
switches, follower, input, sampling and tones). The bench fills in their
includes and sets their `.param` values for the run: the corner's opening
edge, the MIM sizes, the rotating node's capacitance, the mode and the tones.

Each history capacitor is a fixed part on its history node and a switched
part behind a mode gate. In the 1 MHz mode the switched part is a state of its
own, tied to the history node through the gate's on-resistance, which the
switches run measures at the common mode as it does the other switches. The
gate's thermal noise is a contributor of its own (`mode`). Because the gate
settles well within a slot, the split adds no noise, and the sharing switches'
part falls by what the gate carries. In the 2 MHz mode the switched part is
parked and leaves the model. The switches run measures each history node with
its gate off, which is the fixed part in both modes, and joined to its
switched part with the gate on. The difference is the switched part with the
gate's channel. One set of block runs serves both modes, and each mode has its
own short tone run. The 2 MHz mode's run has tones at 0.5, 2 and 4 MHz, fitted
over 0.75 us after 0.75 us from `vcm`.

| figure (2 MHz mode) | definition |
|---|---|
| `nf_wide_db` | noise factor averaged on ten even steps from 0.2 to 2 MHz, in dB (also printed by `model_noise`) |
| `f3db_wide_mhz` | -3 dB frequency of the model with the followers' pole and the ADC's sampling |
| `rejection_wide_db` | gain at 500 kHz over the gain at 10 MHz |
| `err_wide_500k_db`, `err_wide_2m_db`, `err_wide_4m_db` | model against its own tone run, absolute difference |

The 2 MHz mode's curves are in `model/CORNER/model_curves_wide.csv`, with the
columns of `model_curves.csv` and the noise figure up to 4 MHz. Both files
carry the mode gates' part of the noise factor (`nf_mode_db`), which is empty
in the 2 MHz mode.

All figures below are from run CI-4f7c9b1 (`model` bench, kernel extracted, other
blocks on their schematics) unless a row or a table names another run, and every
noise figure is a model estimate. The rows and the agreement tables, which rest on
the model's tone runs, are from run CI-6ebe2a0, which prints the same figures as CI-d1cd8eb; its block runs, and so its
parameters and noise figures, are the same as CI-4f7c9b1's.

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| noise_figure, model estimate (dB) | at most 9 | 7.74 | 7.05 | 8.32 | model |
| noise_figure_stretch, model estimate, stretch (dB) | at most 7 | 7.74 | 7.05 | 8.32 | model, missed |
| model_gain_250k, model against transistors (dB) | at most 0.5 | 0.012 | 0.020 | 0.023 | model and schematic + extraction |
| model_gain_1m (dB) | at most 0.5 | 0.019 | 0.010 | 0.046 | model and schematic + extraction |
| model_gain_2m (dB) | at most 0.5 | 0.101 | 0.077 | 0.121 | model and schematic + extraction |
| noise_optimum, Zeq/Rs at the least noise figure | 1.5 to 1.9 | 1.76 | | | model at the reference conditions |

The noise figure keeps 0.68 dB of margin at fast against its 9 dB row.
Run CI-37f9b23, with 2.24 pF rotating nodes, 42 history units and the
follower at 200 uA, gave 8.45, 8.11 and 8.82 dB with a model that lacked the
sampling gates' window and charge; with those the same design reached
9.04 dB at fast. The smaller rotating capacitors (Zeq/Rs 1.85, 1.67 and 2.08
at tt, slow and fast) took it to 8.32 dB at fast with the followers back at
150 uA. The split history leaves it where it was, since a mode gate that
settles within its slot adds almost no noise (its part is the `mode` row
below). The stretch row at 7 dB is missed at every corner, by 0.05 dB at
slow. The kernel alone gives 6.94, 6.35 and 7.46 dB.

The noise factor splits as follows (each part in dB of its share of the noise
factor, model estimate):

| part | tt | slow | fast |
|---|---|---|---|
| source, with its folded images | 0.75 | 0.72 | 0.86 |
| sampling switches | -5.2 | -6.3 | -4.1 |
| sharing switches | 5.27 | 4.52 | 5.88 |
| mode gates, 1 MHz mode | -11.1 | -11.9 | -10.4 |
| followers, white and flicker | 0.00 | -1.22 | 0.83 |
| noise figure without the followers (dB) | 6.94 | 6.35 | 7.46 |
| ADC's kT/C, left out of the figure | 13.5 | 12.6 | 14.1 |
| noise figure with the ADC's kT/C (dB) | 14.5 | 13.7 | 15.1 |

The parameters that the block runs gave:

| parameter | tt | slow | fast |
|---|---|---|---|
| sampling switch, share switch at vcm (ohm) | 68.8, 138.0 | 77.8, 156.8 | 63.4, 126.9 |
| mode gate at vcm, `r_mode_ohm` (ohm) | 22.8 | 25.8 | 21.1 |
| rotating node, total (pF) | 1.348 | 1.501 | 1.203 |
| history node with its gate off, the fixed part (pF) | 11.30 to 11.37 | 12.59 to 12.65 | 10.08 to 10.15 |
| switched part through its gate (pF) | 12.09 to 12.20 | 13.48 to 13.58 | 10.82 to 10.92 |
| input node, every switch open (pF) | 0.354 | 0.367 | 0.341 |
| phase on-time, gap (ns) | 5.71, 0.53 | 5.44, 0.80 | 5.84, 0.41 |
| sampling gate's window, `t_sample_s` (ns) | 5.50 | 5.21 | 5.59 |
| sampling gate's charge, of its node's voltage, `sample_injection` (%) | 1.90 | 1.19 | 3.37 |
| ADC sampler's held sample over its input, `adc_gain` | 1.0029 | 1.0024 | 1.0038 |
| follower gain, output pole (MHz) | 0.984, 5.35 | 0.983, 5.47 | 0.985, 5.56 |
| follower output common mode (V) | 1.108 | 1.248 | 0.988 |
| follower input-referred white noise (nV/rtHz), flicker corner (kHz) | 3.27, 44 | 2.58, 54 | 3.83, 37 |
| charge left by a sampling gate (fC) | -20.9 | -15.7 | -22.8 |
| Zeq/Rs of the design | 1.85 | 1.67 | 2.08 |

### Agreement with the transistors

The agreement rows compare the model's held samples with the `model`
bench's own tone run: -4.17, -7.25 and -16.74 dB at 250 kHz, 1 MHz and
2 MHz at tt, against -4.17, -7.25 and -16.74 dB from the whole macro's tones bench.
The tone runs drive the 20 gate lines from pulse sources at each line's own
width, delay and 10-90 % edges from the clock run, instead of the clock
generator, which would cost twice the CPU time and gives the model nothing
but that timing, and simulate no bench clock: the ADC's opening is checked
against the clock run as a time after the rise of each `p4` line
(`doc/failures.rst`). In the same run
the bench reads ch3 and the followers' outputs at the ADC's instants, and
prints the model less the transistors there (`diff_ch3_*`, `diff_out_*`), so
that a difference can be placed in the kernel, the followers or the ADC's
sampler. Model less transistors, in dB:

| read at | tt: 250 kHz, 1 MHz, 2 MHz | slow | fast |
|---|---|---|---|
| ch3, the kernel's output | -0.012, +0.010, +0.071 | -0.019, +0.007, +0.066 | +0.023, +0.034, +0.080 |
| followers' outputs | -0.012, +0.018, +0.099 | -0.020, +0.010, +0.077 | +0.023, +0.045, +0.120 |
| held ADC samples (agreement rows) | -0.012, +0.019, +0.101 | -0.020, +0.010, +0.077 | +0.023, +0.046, +0.121 |

In the 2 MHz mode, at 500 kHz, 2 MHz and 4 MHz:

| read at | tt: 500 kHz, 2 MHz, 4 MHz | slow | fast |
|---|---|---|---|
| ch3, the kernel's output | -0.024, -0.133, +0.133 | -0.028, -0.113, +0.098 | +0.008, -0.130, +0.156 |
| followers' outputs | -0.023, -0.107, +0.210 | -0.029, -0.106, +0.122 | +0.010, -0.092, +0.270 |
| held ADC samples (agreement rows) | -0.023, -0.105, +0.214 | -0.028, -0.106, +0.122 | +0.010, -0.091, +0.273 |

Run CI-37f9b23 had the model 0.26, 0.09 and 0.12 dB above the transistors at
tt, and 0.22 and 0.30 dB at 250 kHz at slow and fast. Nearly all of it was in
the kernel, and most of it came from the sampling gates. A transmission gate
at `vcm` conducts well enough to matter against the source's 2.5 kohm only
once its nfet has some overdrive, which is well past half swing on the rising
edge and well before it on the falling one. So the gate conducts for less
than the phase's width at half swing, and the inverting kernel's in-band gain
rests on that window, because its low-frequency gain is tanh(a/2) with a the
window over (Rs + Ron) Cs. The window is 0.22, 0.23 and 0.25 ns shorter than
the on-time (tt, slow, fast). Three smaller terms come from the same block
runs: the gate's channel charge, which leaves the node 1.2 to 3.4 % of its
level above what it sampled; the input nodes, 0.33 to 0.36 pF of gate
diffusion and wiring that share charge with every capacitor that a gate
connects to them; and the ADC switch, which leaves each held sample 0.24 to
0.38 % above the follower's output. Run model-e0f70f8 on the former kernel
showed each term's share at 250 kHz, and that only with the input nodes did
the model agree within 0.03 dB at every corner.

What stays, at most 0.06 dB at any tone and corner, sits mostly in the
kernel: ch3 carries it at 250 kHz and 1 MHz, and the followers and the ADC's
sampler move it by at most 0.03 dB. Terms that the model leaves out are the share
gates' own channel charge and the sampling gate's charge when it opens onto
the input node rather than onto an ideal source; which of them sets the rest
was not isolated.

The follower's gain in these runs is 0.984, and in the tone run the followers
give the model's gain from ch3 to their outputs within 0.03 dB. The follower
block bench's `follower_gain` of 0.964 is taken with another load. Its ADC
sampler is reset to vdd/2 between samples, which draws about 1 pF times
32 MHz (32 uS) against the follower's 2.09 mS, so 0.984 times 0.985 gives
0.969, and at 500 kHz the output pole takes 0.5 % more, 0.964 in all. The harness's
sampler in the whole-filter benches keeps its last sample instead, so the
gains above are those of an ADC that does not reset its capacitor.

### ADC sampler size

The ADC's own sampling capacitor adds its kT/C to the filter's noise, and the
noise figure row leaves it out. The table gives the noise figure with it
included, for a sampler of 1, 2, 4 and 8 units of the harness's 1 pF MIM, to
size the ADC. Each sampler's switch is scaled with its capacitor, so that it
tracks with the harness's 3 ns time constant for half of each 31.25 ns
period, and it keeps its last sample between tracks as the harness's does.
Figures `nf_adc_1pf_db` to `nf_adc_8pf_db` of the `model` bench, model
estimate:

| ADC sampler | tt | slow | fast |
|---|---|---|---|
| none (the noise_figure row) | 7.74 | 7.05 | 8.32 |
| 1 pF | 14.53 | 13.70 | 15.12 |
| 2 pF | 12.35 | 11.55 | 12.93 |
| 4 pF | 10.65 | 9.87 | 11.21 |
| 8 pF | 9.45 | 8.70 | 9.99 |

Each doubling halves the sampler's own part, so the gain from a larger
capacitor shrinks as the filter's own noise takes over. At 8 pF the ADC still
adds 1.7 dB at tt.

![noise figure against frequency](noise_figure.png)

The model's noise figure against frequency at the three corners, with the
band over which the row takes its mean. Above the band the gain falls and the
folded noise does not, so the figure rises steeply. Drawn by `make plots`
from `model/CORNER/model_curves.csv` of run CI-6ebe2a0.

![noise figure against frequency, 2 MHz mode](noise_figure_wide.png)

The same in the 2 MHz mode, from `model/CORNER/model_curves_wide.csv` of run
CI-6ebe2a0, with the band of 0.2 to 2 MHz over which `noise_figure_wide`
takes its mean.

![noise figure against Zeq/Rs](sweep.png)

The sampling capacitor swept with Ch re-tuned for 1 MHz. At the reference
paper's conditions (switch resistance 0.02 Rs, spot figure at 100 kHz, every
device at 290 K, no gap between slots, the `sweep` bench) the least noise
figure, 5.09 dB, falls at Zeq/Rs = 1.76, as the paper's Fig. 9 has it for the
inverting topology (near 1.7 and 4.9 dB). At this design's own conditions
(switches, gaps, parasitics and followers at tt, averaged over the band, from
the `model` bench) the curve is flatter and its least value falls at
Zeq/Rs = 2.4 (7.54 dB). The design sits at 1.85, the Zeq/Rs that the `model` bench prints
at tt, and the dashed line of the plot marks it.

A planted fault checks that the model follows the circuit: with the
follower's current source drawn as one mirror unit instead of fifteen, the
`model_noise` bench of run CI-385a7bf gave 10.89, 10.22 and 11.42 dB (tt, slow, fast), on the kernel before the 2 MHz mode, against
the 9 dB of `noise_figure_blocks`, because the model takes the starved
follower's pole and noise from its own block runs.

## Sequencer flow

The sequencer goes through the stock OpenROAD flow on sky130hd
(`make seq-flow`, design files in `flow/sequencer/`, described in
`doc/sequencer_flow.rst`), timed at 160 MHz at ss_n40C_1v60 and ff_100C_1v95
with a 5 % on-chip variation derate. Figures from the `seq_flow` bench of run
CI-4f7c9b1:

| row | limit | value |
|---|---|---|
| sequencer_route, detailed-route violations | 0 | 0 |
| sequencer_setup, worst setup slack (ns) | at least 0 | 0.19 |
| sequencer_hold, worst hold slack (ns) | at least 0 | 0.09 |
| sequencer_derate, derate applied (%) | at least 5 | 5 |
| leakage at ff_100C_1v95, from the flow's power report (uA) | | 0.62 |

The worst setup path runs from `bw` into the flop that holds it at slow,
since `bw` is bound to 2 ns after the clock like the other asynchronous
inputs.

## Plots

`doc/plots.py` draws every plot of this datasheet from a run's spec folder:

```
python3 doc/plots.py build/signoff/muniir/spec --wide build/wide/tt/spec --wide build/wide/slow/spec --wide build/wide/fast/spec --out doc
make plots RUN=build/signoff/muniir/spec
```

| plot | drawn from |
|---|---|
| `gain.png` | `tones/CORNER/tones.dat`, and `model/CORNER/model_curves.csv` unless `--no-model` |
| `gain_wide.png` | `tones_wide/CORNER/tones_wide.dat` in RUN or a `--wide` folder, and `model/CORNER/model_curves_wide.csv` unless `--no-model` |
| `wake.png` | `wake/tt/wake.dat` and `ready_us` in `wake/tt/run.log` |
| `noise_figure.png` | `model/CORNER/model_curves.csv` |
| `noise_figure_wide.png` | `model/CORNER/model_curves_wide.csv` |
| `sweep.png` | `sweep/tt/sweep.csv`, `model/tt/sweep_design.csv` and `zeq_over_rs` in `model/tt/command.log` |

Without `--no-model` the script stops with an error when a model file is
missing, and it reads every input before it writes any plot.
