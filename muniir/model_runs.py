"""Block runs behind the kernel's model, and its short transistor tone run."""

import math
import os
import re
import resource
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, fields, replace

import numpy as np

from muniir.kernel_tones import HISTORY, PHASES, ROTATING, SLOT, SOURCE_R, logical_lines, spice_number
from muniir.measure import MeasureError, falling_edges, fit_tones, held_samples, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")

MIM_UNIT = "sky130_fd_pr__cap_mim_m3_1"
# switched part of each history capacitor, behind its mode gate
SWITCHED = [f"{node}_sw" for node in HISTORY]
# the ADC sampler holds on one MIM of this width and length (benches/harness.spice)
ADC_MIM = (22.21, 22.21)

CLOCK_RECORD = "clockgen.dat"

# switch runs: the gate's opening in benches/model/switches.sp, and its MIM probes
NODE_C = 2e-12
GATE_FALLS_AT = 2e-9
MIM_PROBES = 3

# follower runs
FOLLOWER_SWEEP = (1e3, 100e6)
POLE_FIT = (1e3, 10e6)
BEND_LIMIT = 0.25
NOISE_POINTS = (10e3, 100e3, 3e6)
NOISE_FIT_LIMIT = 0.05

# sampling gate and ADC sampler runs: each gate line replayed from the clock
# generator's record, one whole pulse, with this much of the record either side
REPLAY_MARGIN = 1.5e-9
SAMPLING_STEP = 5e-3
SAMPLING_RECORD = "sampling.dat"
REPLAY = "replay.spice"
PHASE_SOURCES = "phases.spice"
# the node is read over the end of the record, where it must hold within this
HOLD_WINDOW = 0.3e-9
HOLD_LIMIT = 20e-6

# tone runs
MODEL_FREQS = (250e3, 1e6, 2e6)
MODEL_PHASES = (0.00, 3.53, 1.57)
TONE_EMF = 0.005
# From vcm the held samples are within 2 uV of their steady state after 1.5 us at tt.
# A 1 us window then gives every gain within 0.01 dB of a 2 us window after 3 us.
SETTLE = 1.5e-6
WINDOW = 1.0e-6
TONE_RECORD = "tones.dat"


@dataclass(frozen=True)
class ToneSet:
    freqs: tuple
    phases: tuple
    settle: float
    window: float
    folder: str


# By the level of the kernel's mode pin, 1 in the 1 MHz mode. The 2 MHz mode settles
# in half the time. Its window keeps 24 samples for the three tones, and fits within
# 0.002 dB of a later 0.5 us window at tt.
TONES = {1: ToneSet(MODEL_FREQS, MODEL_PHASES, SETTLE, WINDOW, ""),
         0: ToneSet((500e3, 2e6, 4e6), MODEL_PHASES, SETTLE / 2, 0.75e-6, "tones_wide")}
# nodes read at the ADC's instants as well, to show where a difference from the model sits
PROBES = {"ch3": ("v(ch3p)", "v(ch3n)"), "out": ("v(voutp)", "v(voutn)")}

# accepted range of every figure, in SI units
RANGES = {
    "r_sample_ohm": (10, 1e3),
    "r_share_ohm": (10, 2e3),
    "q_inject_c": (-500e-15, 500e-15),
    "c_rotating_f": (0.8e-12, 3e-12),
    "c_history_f": (5e-12, 55e-12),
    "c_switched_f": (4e-12, 30e-12),
    "r_mode_ohm": (2, 200),
    "mim_w_um": (2.0, 30.0),
    "mim_l_um": (2.0, 30.0),
    "mim_unit_f": (8e-15, 2e-12),
    "mim_density_f_um2": (1.5e-15, 2.5e-15),
    "t_on_s": (4e-9, SLOT),
    "gap_s": (0.1e-9, 2e-9),
    "phase_delay_s": (0.3e-9, 4e-9),
    "edge_s": (20e-12, 1e-9),
    "t_sample_s": (3e-9, SLOT),
    "sample_injection": (-0.05, 0.05),
    "c_input_f": (20e-15, 2e-12),
    "adc_gain": (0.95, 1.05),
    "follower_out_cm_v": (0.3, 1.9),
    "follower_gain": (0.5, 1.0),
    "follower_pole_hz": (10e3, 50e6),
    "follower_cin_f": (20e-15, 5e-12),
    "follower_cload_f": (40e-12, 100e-12),
    "follower_en_white_v2hz": (1e-19, 1e-13),
    "follower_flicker_corner_hz": (1.0, 10e6),
    "adc_r_on_ohm": (10, 50e3),
    "sample_after_edge_s": (0.0, SLOT),
    "sample_after_phase_s": (0.0, SLOT),
}
# the plain and MIM capacitance of a node, against its simulated total, leaves its
# switch junctions, which must come out positive and small
JUNCTION_MAX = 0.25e-12
# A switched part also takes the on mode gate's channel, about 0.17 pF.
SWITCHED_JUNCTION_MAX = 0.4e-12


@dataclass(frozen=True)
class Blocks:
    r_sample_ohm: float
    r_share_ohm: float
    q_inject_c: float
    c_rotating_f: tuple
    c_history_f: tuple
    c_switched_f: tuple
    r_mode_ohm: float
    mim_w_um: tuple
    mim_l_um: tuple
    mim_unit_f: tuple
    t_on_s: float
    gap_s: float
    phase_delay_s: float
    edge_s: float
    t_sample_s: float
    sample_injection: float
    c_input_f: float
    adc_gain: float
    follower_out_cm_v: float
    follower_gain: float
    follower_pole_hz: float
    follower_cin_f: float
    follower_cload_f: float
    follower_en_white_v2hz: float
    follower_flicker_corner_hz: float
    adc_r_on_ohm: float
    sample_after_edge_s: float
    sample_after_phase_s: tuple

    def mim_unit(self, size):
        """Simulated capacitance of one MIM of the given (width, length) in um."""
        for width, length, value in zip(self.mim_w_um, self.mim_l_um, self.mim_unit_f):
            if (width, length) == tuple(size):
                return value
        raise MeasureError(f"no block run of a {size[0]:g} x {size[1]:g} um MIM")


@dataclass(frozen=True)
class ToneRun:
    gains: dict
    sample_after_phase_s: tuple
    probes: dict = None       # gains at ch3 and at the followers' outputs, by probe


@dataclass(frozen=True)
class ClockTiming:
    t_on_s: float
    gap_s: float
    phase_delay_s: float
    edge_s: float
    sample_after_edge_s: float
    sample_after_phase_s: tuple


def checked(name, value, limits=None):
    low, high = limits or RANGES[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number: {value!r}")
    if not low <= value <= high:
        raise MeasureError(f"{name} = {value:.6g} lies outside {low:.3g} to {high:.3g}")
    return value


# ngspice runs

def run_deck(folder, name, text, records=()):
    """Run one deck in its own folder; its log, with the rusage, goes to run.log there."""
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, f"{name}.sp")
    with open(deck_path, "w") as handle:
        handle.write(text)
    for record in records:
        if os.path.exists(os.path.join(folder, record)):
            os.remove(os.path.join(folder, record))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot start ngspice: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    missing = [record for record in records if not os.path.exists(os.path.join(folder, record))]
    if result.returncode != 0 or errors or missing:
        tail = "\n".join(log.splitlines()[-30:])
        raise MeasureError(f"{name}: ngspice failed (exit {result.returncode}, records missing: "
                           f"{missing}):\n" + "\n".join(errors) + "\n" + tail)
    print(f"model_runs: {name} took {cpu / 60:.2f} CPU minutes", file=sys.stderr)
    return log


def echoed_values(log, names):
    """Values that a deck printed as `name = number`, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([a-z_][a-z0-9_]*) = (\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise MeasureError(f"{match.group(1)} printed twice")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"the run printed non-finite {', '.join(bad)}")
    return found


def deck_text(name, header, netlist, params=None):
    """A deck of benches/model with its includes resolved and the given .param values set."""
    path = os.path.join(DECKS, f"{name}.sp")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the deck {path}: {error}") from error
    for token, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", ROOT)):
        text = text.replace(token, value)
    left = dict(params or {})
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            for k, word in enumerate(words[1:], start=1):
                key = word.split("=", 1)[0].lower()
                if key in left:
                    words[k] = f"{key}={left.pop(key)}"
            line = " ".join(words)
        lines.append(line)
    if left:
        raise MeasureError(f"{path} has no .param {', '.join(left)}")
    return "\n".join(lines) + "\n"


# waveform measures

def crossings(time, values, level, rising):
    """Times where a waveform crosses a level, by linear interpolation."""
    above = np.asarray(values) > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, values, level):
    """(rise, fall) of every whole pulse above a level in the record."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    whole = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            whole.append((rise, later[0]))
    return whole


def last_before(times, instant, what):
    earlier = times[times < instant]
    if not len(earlier):
        raise MeasureError(f"no {what} before {instant:.4g} s")
    return earlier[-1]


def edge_times(time, values, vdd, rising):
    """10-90 % time of every whole edge in one direction."""
    start, end = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    starts = crossings(time, values, start, rising)
    ends = crossings(time, values, end, rising)
    found = []
    for instant in starts:
        later = ends[ends > instant]
        if len(later):
            found.append(later[0] - instant)
    return found


def clock_timing(table, vdd):
    """Width, gap, delay from clk and opening edge of the gated phases, and the ADC's instant.

    Pulses of the ten true nets must follow in the ring's order, one a slot.
    """
    time = table["time"]
    half = vdd / 2
    clock = crossings(time, table["v(clk)"], half, True)
    if len(clock) < 10:
        raise MeasureError(f"only {len(clock)} rising clk edges in the record")

    found = []
    for index, phase in enumerate(PHASES):
        found += [(rise, fall, index) for rise, fall in pulses(time, table[f"v({phase})"], half)]
    found.sort()
    if len(found) < 2 * len(PHASES):
        raise MeasureError(f"only {len(found)} whole phase pulses in the record")
    order = [index for _, _, index in found]
    if any((b - a) % len(PHASES) != 1 for a, b in zip(order, order[1:])):
        raise MeasureError(f"phase pulses out of order: {[PHASES[i] for i in order]}")
    starts = np.array([rise for rise, _, _ in found])
    if np.any(np.abs(np.diff(starts) - SLOT) > 0.1 * SLOT):
        raise MeasureError("phase pulses do not start one slot apart")

    widths = [fall - rise for rise, fall, _ in found]
    gaps = [following[0] - fall for (_, fall, _), following in zip(found, found[1:])]
    delays = [rise - last_before(clock, rise, "rising clk edge") for rise, _, _ in found]
    if min(gaps) <= 0:
        raise MeasureError("consecutive phases overlap at half swing")

    edges = []
    for phase in PHASES:
        edges += edge_times(time, table[f"v({phase})"], vdd, rising=False)
        edges += edge_times(time, table[f"v({phase}_b)"], vdd, rising=True)
    if len(edges) < 2 * len(found) - 2 * len(PHASES):
        raise MeasureError(f"only {len(edges)} opening edges for {len(found)} pulses")

    return ClockTiming(t_on_s=float(np.mean(widths)), gap_s=float(np.mean(gaps)),
                       phase_delay_s=float(np.mean(delays)), edge_s=float(np.mean(edges)),
                       sample_after_edge_s=sample_after_edge(table, vdd),
                       sample_after_phase_s=sample_after_phase(table, vdd))


P4_LINES = ("p4s0", "p4s1")


def adc_openings(table, vdd):
    """Each ADC opening that falls inside a p4 pulse, with the half-swing rise of that
    pulse and the line (p4s0 or p4s1) that it is on."""
    time = table["time"]
    half = vdd / 2
    opens = crossings(time, table["v(track)"], half, False)
    p4 = sorted((rise, fall, line) for line in P4_LINES
                for rise, fall in pulses(time, table[f"v({line})"], half))
    found = []
    for instant in opens:
        inside = [(rise, line) for rise, fall, line in p4 if rise < instant < fall]
        if not inside:
            if p4 and p4[0][0] < instant < p4[-1][1]:
                raise MeasureError(f"the ADC opens at {instant:.6g} s outside a p4 pulse")
            continue
        found.append((instant, *inside[0]))
    return found


def steady_delay(delays):
    """Mean of delays that must repeat from slot to slot within 20 ps."""
    if len(delays) < 2:
        raise MeasureError(f"only {len(delays)} ADC openings inside p4 pulses")
    if max(delays) - min(delays) > 0.02e-9:
        raise MeasureError(f"the ADC's instant wanders by {(max(delays) - min(delays)) * 1e12:.1f} ps")
    return float(np.mean(delays))


def sample_after_edge(table, vdd):
    """Time from the clk edge that starts each p4 slot to the ADC's opening in that slot."""
    clock = crossings(table["time"], table["v(clk)"], vdd / 2, True)
    return steady_delay([instant - last_before(clock, rise, "rising clk edge")
                         for instant, rise, _ in adc_openings(table, vdd)])


def sample_after_phase(table, vdd):
    """Time from the half-swing rise of each p4 line to the ADC's opening inside its
    pulses, p4s0 then p4s1: the two drivers' delays differ by tens of ps."""
    openings = adc_openings(table, vdd)
    return tuple(steady_delay([instant - rise for instant, rise, on in openings if on == line])
                 for line in P4_LINES)


# clock generator

def clock_run(header, netlist, vdd, folder):
    folder = os.path.join(folder, "clock")
    run_deck(folder, "clock", deck_text("clock", header, netlist), [CLOCK_RECORD])
    columns = ["time", "v(clk)", "v(track)"] + [f"v({p})" for p in PHASES] + [f"v({p}_b)" for p in PHASES]
    return clock_timing(read_table(os.path.join(folder, CLOCK_RECORD), columns), vdd)


# switches and capacitance

def mim_size(words, path):
    """(width, length) in um of a MIM instance line."""
    sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    size = tuple(spice_number(sizes.get(key, "")) for key in ("w", "l"))
    if None in size:
        raise MeasureError(f"{path}: MIM size not read: {' '.join(words)}")
    return tuple(round(value, 4) for value in size)


def netlist_capacitance(path, nodes):
    """Plain capacitance on each node of the kernel's subcircuit, and its MIM units by size.

    A capacitor between two listed nodes counts on both. MIM units inside a
    subcircuit of the file (the schematic's rotating_cap, history_cap) count on
    the instance's nodes. Units are counted for each (width, length) in um.
    """
    try:
        with open(path) as handle:
            lines = logical_lines(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read the netlist {path}: {error}") from error

    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 2:
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            subcircuits[current][1].append(words)
    if "kernel" not in subcircuits:
        raise MeasureError(f"{path} holds no subcircuit kernel")

    # counters keyed by (node, size)
    def units(name):
        ports, body = subcircuits[name]
        counted = Counter()
        for words in body:
            if words[0].startswith("x"):
                counted.update(instance_units(words, ports))
        return counted

    def instance_units(words, scope):
        terms = [word for word in words[1:] if "=" not in word]
        model = terms[-1]
        if model == MIM_UNIT:
            size = mim_size(words, path)
            return Counter((node, size) for node in terms[:2] if node in scope)
        if model in subcircuits:
            inner = units(model)
            ports = subcircuits[model][0]
            counted = Counter()
            for node, port in zip(terms[:-1], ports):
                if node in scope:
                    counted.update({(node, size): count for (inner_port, size), count in inner.items()
                                    if inner_port == port})
            return counted
        return Counter()

    ports, body = subcircuits["kernel"]
    inside = set(ports) | {word for words in body for word in words[1:]}
    absent = [node for node in nodes if node not in inside]
    if absent:
        raise MeasureError(f"{path}: nodes {absent} do not appear in the kernel")

    plain = dict.fromkeys(nodes, 0.0)
    mim = Counter()
    for words in body:
        if words[0].startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"{path}: capacitor line too short: {' '.join(words)}")
            value = spice_number(words[3])
            if value is None:
                raise MeasureError(f"{path}: capacitor value not read: {' '.join(words)}")
            for node in set(words[1:3]) & set(nodes):
                plain[node] += value
        elif words[0].startswith("x"):
            mim.update(instance_units(words, set(nodes)))
    by_node = {node: Counter() for node in nodes}
    for (node, size), count in mim.items():
        by_node[node][size] += count
    return plain, by_node


def mim_sizes(units):
    """Every MIM size on the nodes, and the ADC's own, in order."""
    return sorted({size for counted in units.values() for size in counted} | {ADC_MIM})


def resistance(values, name):
    """On-resistance from the steps both ways, which must agree within 5 %."""
    up, down = values[f"{name}_up"], values[f"{name}_down"]
    if up <= 0 or down <= 0 or abs(up - down) > 0.05 * min(up, down):
        raise MeasureError(f"{name}: {up:.6g} and {down:.6g} ohm from the two steps")
    return 0.5 * (up + down)


def injected_charge(table, falls_at, ramp):
    """Charge left on the node: its step across the opening, times the node's capacitor."""
    time, node = table["time"], table["v(qb)"]
    before_at = falls_at - 0.1e-9
    after = (falls_at + ramp + 2e-9, falls_at + ramp + 3e-9)
    if time[0] > before_at or time[-1] < after[1]:
        raise MeasureError("the injection record does not cover the opening")
    before = np.interp(before_at, time, node)
    settled = np.interp(np.linspace(*after, 11), time, node)
    step = settled.mean() - before
    if np.ptp(settled) > 0.02 * abs(step) + 20e-6:
        raise MeasureError("the node does not hold after the gate opens")
    return NODE_C * step


def switch_run(header, netlist, vdd, folder, edge, sizes):
    folder = os.path.join(folder, "switches")
    names = ["r_sample_up", "r_sample_down", "r_share_up", "r_share_down", "r_mode_up", "r_mode_down"]
    names += [f"c_mim{index}" for index in range(len(sizes))]
    names += [f"c_{node}" for node in ROTATING + HISTORY + SWITCHED]
    names += [f"c_joined_{node}" for node in HISTORY]
    if len(sizes) > MIM_PROBES:
        raise MeasureError(f"{len(sizes)} MIM sizes, and the switches deck probes {MIM_PROBES}")
    params = {"edge": f"{edge:.6g}"}
    for index, (width, length) in enumerate(sizes + sizes[-1:] * (MIM_PROBES - len(sizes))):
        params[f"mim{index}_w"], params[f"mim{index}_l"] = f"{width:g}", f"{length:g}"
    log = run_deck(folder, "switches", deck_text("switches", header, netlist, params), ["inject.dat"])
    values = echoed_values(log, names)
    inject = read_table(os.path.join(folder, "inject.dat"), ["time", "v(qb)", "v(gate)"])
    return values, injected_charge(inject, GATE_FALLS_AT, edge / 0.8)


def unit_values(values, sizes):
    """Simulated capacitance of one MIM of each size, each checked against its area."""
    found = {}
    for index, (width, length) in enumerate(sizes):
        value = checked("mim_unit_f", values[f"c_mim{index}"])
        checked("mim_density_f_um2", value / (width * length))
        found[(width, length)] = value
    return found


def mim_capacitance(node, counted, unit_value):
    """Simulated capacitance of a node's MIM units, by size."""
    if not sum(counted.values()):
        raise MeasureError(f"no MIM unit on {node}")
    missing = [size for size in counted if size not in unit_value]
    if missing:
        raise MeasureError(f"{node}: no simulated unit of size {missing}")
    return sum(count * unit_value[size] for size, count in counted.items())


def node_capacitance(values, plain, units, unit_value):
    """Simulated node capacitance, checked against the netlist's capacitors and MIM units.

    What the simulation finds beyond the units of each size and the wiring is the
    switches' junctions, which must come out positive and small.
    """
    measured = {}
    for node, counted in units.items():
        total = values[f"c_{node}"]
        mim = mim_capacitance(node, counted, unit_value)
        junctions = total - mim - plain[node]
        if not -1e-15 <= junctions <= JUNCTION_MAX:
            listed = ", ".join(f"{count} of {w:g} x {l:g} um" for (w, l), count in sorted(counted.items()))
            raise MeasureError(f"{node}: {total * 1e12:.4g} pF simulated against units ({listed}, "
                               f"{mim * 1e12:.4g} pF) and {plain[node] * 1e15:.1f} fF of wiring in the netlist")
        measured[node] = total
    return measured


def coupling_capacitance(path, pairs):
    """Plain capacitance between the two nodes of each pair in the kernel's subcircuit,
    keyed by the pair's second node."""
    try:
        with open(path) as handle:
            lines = logical_lines(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read the netlist {path}: {error}") from error
    found = {second: 0.0 for _, second in pairs}
    inside = False
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "kernel"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c") and len(words) >= 4:
            value = spice_number(words[3])
            for first, second in pairs:
                if value is not None and set(words[1:3]) == {first, second}:
                    found[second] += value
    return found


def switched_capacitance(values, plain, units, unit_value, fixed, history=HISTORY, switched=SWITCHED,
                         coupling=None):
    """The switched part of each history capacitor, in the 1 MHz mode.

    A history node joined to its switched part through the on mode gate, less the
    history node alone with the gate off, is the switched part with the gate's channel.
    Beyond its units and wiring that must come out positive and small.
    """
    coupling = coupling or {}
    parts = []
    for node, part in zip(history, switched):
        total = values[f"c_joined_{node}"] - fixed[node]
        mim = mim_capacitance(part, units[part], unit_value)
        # A capacitor between the node and its own part counts on the node alone but not
        # across the joined pair, so the difference lacks it twice against the netlist.
        rest = total - mim - plain[part] + 2 * coupling.get(part, 0.0)
        if not -1e-15 <= rest <= SWITCHED_JUNCTION_MAX:
            raise MeasureError(f"{part}: {total * 1e12:.4g} pF joined through its mode gate against "
                               f"{mim * 1e12:.4g} pF of units and {plain[part] * 1e15:.1f} fF of wiring")
        parts.append(total)
    return tuple(parts)


# follower

def single_pole(freqs, response, band):
    """Gain and pole of G / (1 + j f / fp), fitted as 1/H = a + c f^2 + j b f over the band.

    The c f^2 term takes up the ADC sampler's switch and capacitor, which bend the
    response above a few MHz without moving the pole.
    """
    keep = (freqs >= band[0]) & (freqs <= band[1])
    if np.count_nonzero(keep) < 4:
        raise MeasureError("too few points in the pole's band")
    f, inverse = freqs[keep], 1 / response[keep]
    (a, c), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(f), f * f]), inverse.real, rcond=None)
    b = float(np.sum(f * inverse.imag) / np.sum(f * f))
    if a <= 0 or b <= 0:
        raise MeasureError("the response is not a low-pass")
    if abs(c) * band[1] ** 2 > BEND_LIMIT * a:
        raise MeasureError(f"a second pole bends the response by {100 * c * band[1] ** 2 / a:.0f} % "
                           f"at {band[1]:g} Hz")
    fitted = 1 / (a + c * f * f + 1j * b * f)
    error = np.max(np.abs(fitted - response[keep]) / np.abs(response[keep]))
    if error > 0.01:
        raise MeasureError(f"the pole's fit misses the response by {100 * error:.1f} %")
    return float(1 / a), float(a / b)


def pole_band(freqs, response):
    """The fit band, cut to twice the -3 dB frequency where the output pole is low,
    so that the ADC sampler's own pole stays out of it."""
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("the follower's response never falls 3 dB")
    return POLE_FIT[0], min(POLE_FIT[1], 2 * freqs[below[0]])


def white_and_flicker(freqs, inoise, points=NOISE_POINTS):
    """White density and flicker corner of one follower from the difference of two.

    inoise is the spectral density (V/rtHz) of the difference referred to one input,
    so one follower has half its power. The fit weighs each point by its own size.
    """
    picked = []
    for point in points:
        at = np.nonzero(np.abs(freqs - point) <= 1e-6 * point)[0]
        if len(at) != 1:
            raise MeasureError(f"the noise record has no point at {point:g} Hz")
        picked.append(at[0])
    f = freqs[picked]
    density = inoise[picked] ** 2 / 2
    if np.any(density <= 0):
        raise MeasureError("the noise density is not positive")
    basis = np.column_stack([1 / density, 1 / (f * density)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        raise MeasureError("the noise does not fit white plus flicker")
    fitted = white + flicker / f
    error = np.max(np.abs(fitted / density - 1))
    if error > NOISE_FIT_LIMIT:
        raise MeasureError(f"white plus flicker misses the noise by {100 * error:.1f} %")
    return float(white), float(flicker / white)


def noise_contributions(log):
    """Integrated output noise of each device from the noise summary, checked.

    Every resistor must make noise (a kit poly resistor can come out silent in
    ngspice), and no contribution may be negative or not a number.
    """
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*onoise_total[._](\S+) = (\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"noise of {match.group(1)} is not a number: {match.group(2)}") from None
    if not found:
        raise MeasureError("the noise run printed no contributions")
    bad = [name for name, value in found.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise MeasureError(f"negative or non-finite noise from {', '.join(bad)}")
    resistors = [name for name in found if name.startswith("r") and not name.endswith(("_1overf", "_thermal"))]
    silent = [name for name in resistors if found[name] <= 0]
    if silent:
        raise MeasureError(f"resistors that make no noise: {', '.join(silent)}")
    return found


def follower_run(header, netlist, vdd, folder):
    folder = os.path.join(folder, "follower")
    log = run_deck(folder, "follower", deck_text("follower", header, netlist),
                   ["follower_ac.dat", "follower_noise.dat"])
    values = echoed_values(log, ["adc_r_up", "adc_r_down", "cin", "cload", "vout_cm"])
    noise_contributions(log)
    response = read_table(os.path.join(folder, "follower_ac.dat"), ["frequency", "h_re", "h_im"])
    spectrum = read_table(os.path.join(folder, "follower_noise.dat"), ["frequency", "inoise_spectrum"])
    h = response["h_re"] + 1j * response["h_im"]
    gain, pole = single_pole(response["frequency"], h, pole_band(response["frequency"], h))
    low = float(abs(h[0]))
    if abs(low - gain) > 0.01 * gain:
        raise MeasureError(f"gain {low:.5g} at {response['frequency'][0]:g} Hz against {gain:.5g} fitted")
    white, corner = white_and_flicker(spectrum["frequency"], spectrum["inoise_spectrum"])
    return {"follower_gain": low, "follower_pole_hz": pole, "follower_cin_f": values["cin"],
            "follower_cload_f": values["cload"], "follower_en_white_v2hz": white,
            "follower_flicker_corner_hz": corner, "adc_r_on_ohm": resistance(values, "adc_r"),
            "follower_out_cm_v": values["vout_cm"]}


# sampling gates and the ADC's sampler on the clock generator's own edges

def replay_window(time, values, vdd, margin=REPLAY_MARGIN):
    """The last whole pulse of a gate line with a margin either side inside the record:
    (start, stop, width at half swing)."""
    whole = [(rise, fall) for rise, fall in pulses(time, values, vdd / 2)
             if rise - margin >= time[0] and fall + margin <= time[-1]]
    if not whole:
        raise MeasureError("no whole pulse with its margins in the record")
    rise, fall = whole[-1]
    start, stop = rise - margin, fall + margin
    ends = np.interp([start, stop], time, values)
    if np.any(ends > 0.1 * vdd):
        raise MeasureError("the line is not low at both ends of its pulse's window")
    return start, stop, fall - rise


def replay_source(name, node, time, values, start, stop):
    """A PWL source that plays the record from start to stop, from time zero."""
    # record points within a picosecond of either end are dropped, so that times rise
    inside = (time > start + 1e-12) & (time < stop - 1e-12)
    at = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(at, time, values)
    points = " ".join(f"{t - start:.9g} {v:.6g}" for t, v in zip(at, level))
    return f"V{name} {node} 0 pwl({points})"


def replay_lines(table, vdd):
    """PWL sources of every gate line and the ADC's track, one pulse each, the width of
    each replayed gate pulse, and the length of the longest."""
    time = table["time"]
    lines, widths, stops = [], {}, []
    for phase in PHASES:
        start, stop, widths[phase] = replay_window(time, table[f"v({phase})"], vdd)
        lines += [replay_source(phase, phase, time, table[f"v({phase})"], start, stop),
                  replay_source(f"{phase}_b", f"{phase}_b", time, table[f"v({phase}_b)"], start, stop)]
        stops.append(stop - start)
    start, stop, _ = replay_window(time, table["v(track)"], vdd)
    lines.append(replay_source("track", "track", time, table["v(track)"], start, stop))
    stops.append(stop - start)
    return lines, widths, max(stops)


def phase_sources(table, vdd):
    """Pulse sources of the 20 gate lines, true and complement, each at its own width,
    delay and 10-90 % edges from the clock run's last whole pulse, repeating every period."""
    time = table["time"]
    period = len(PHASES) * SLOT
    lines = []
    for phase in PHASES:
        for name, active_high in ((phase, True), (f"{phase}_b", False)):
            values = table[f"v({name})"]
            found = pulses(time, values if active_high else vdd - values, vdd / 2)
            opening = edge_times(time, values, vdd, rising=active_high)
            closing = edge_times(time, values, vdd, rising=not active_high)
            if not found or not opening or not closing:
                raise MeasureError(f"{name}: no whole pulse with both edges in the clock run")
            rise, fall = found[-1]
            ramp_on, ramp_off = np.mean(opening) / 0.8, np.mean(closing) / 0.8
            width = fall - rise - (ramp_on + ramp_off) / 2
            if not 0 < width < period:
                raise MeasureError(f"{name}: a pulse of {width:.4g} s")
            delay = (rise - ramp_on / 2) % period
            low, high = (0.0, vdd) if active_high else (vdd, 0.0)
            lines.append(f"V{name} {name} 0 pulse({low:g} {high:g} {delay:.6g} {ramp_on:.6g} "
                         f"{ramp_off:.6g} {width:.6g} {period:.6g})")
    return lines


def input_capacitance(values):
    """Mean of the two input nodes, which must agree within 10 %."""
    plus, minus = values["c_vinp"], values["c_vinn"]
    if min(plus, minus) <= 0 or abs(plus - minus) > 0.1 * max(plus, minus):
        raise MeasureError(f"input nodes of {plus:.4g} and {minus:.4g} F")
    return 0.5 * (plus + minus)


def held_level(table, column, window=HOLD_WINDOW):
    """Mean of a node over the end of the record, where it must hold."""
    time = table["time"]
    end = table[column][time >= time[-1] - window]
    if len(end) < 2:
        raise MeasureError(f"{column}: too few points at the end of the record")
    if np.ptp(end) > HOLD_LIMIT:
        raise MeasureError(f"{column} does not hold at the end of the record")
    return float(np.mean(end))


def sampling_figures(table, widths, t_on, r_total, c_node, step=SAMPLING_STEP):
    """Sampling window and charge of the gates, and the ADC sampler's held gain.

    A gate pair whose nodes start a step apart with its sources at vcm keeps beta of the
    step, and one whose sources stand at the same step ends at (1 + e) of it, e from the
    gate's own channel charge. beta / (1 + e) is exp(-t / (r_total c_node)) for the time t
    that the gate conducts, which falls short of the pulse's width at half swing.
    """
    losses, injections = [], []
    for phase, width in widths.items():
        held = held_level(table, f"v(hold_{phase}_p)") - held_level(table, f"v(hold_{phase}_n)")
        level = held_level(table, f"v(level_{phase}_p)") - held_level(table, f"v(level_{phase}_n)")
        beta, gain = held / step, level / step
        if not 0.9 < gain < 1.1:
            raise MeasureError(f"{phase}: the gate leaves {gain:.4g} of a held level")
        if not 0 < beta < gain:
            raise MeasureError(f"{phase}: the gate keeps {beta:.4g} of its node's step")
        losses.append(width + np.log(beta / gain) * r_total * c_node)
        injections.append(gain - 1)
    adc = (held_level(table, "v(adc_p)") - held_level(table, "v(adc_n)")) / step
    return {"t_sample_s": t_on - float(np.mean(losses)), "sample_injection": float(np.mean(injections)),
            "adc_gain": adc}


def sampling_run(header, netlist, vdd, folder, r_total, c_node, vout_cm, t_on):
    table = read_table(os.path.join(folder, "clock", CLOCK_RECORD),
                       ["time", "v(track)"] + [f"v({p})" for p in PHASES] + [f"v({p}_b)" for p in PHASES])
    lines, widths, stop = replay_lines(table, vdd)
    log = run_deck(os.path.join(folder, "input"), "input", deck_text("input", header, netlist))
    values = echoed_values(log, ["c_vinp", "c_vinn"])
    folder = os.path.join(folder, "sampling")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, REPLAY), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    params = {"c_node": f"{c_node:.6g}", "vout_cm": f"{vout_cm:.9g}", "stop": f"{stop:.6g}",
              "step": f"{SAMPLING_STEP / 2:g}"}
    run_deck(folder, "sampling", deck_text("sampling", header, netlist, params), [SAMPLING_RECORD])
    columns = ["time"] + [f"v({case}_{phase}_{half})" for phase in PHASES for case in ("hold", "level")
                          for half in "pn"] + ["v(adc_p)", "v(adc_n)"]
    figures = sampling_figures(read_table(os.path.join(folder, SAMPLING_RECORD), columns), widths,
                               t_on, r_total, c_node)
    figures["c_input_f"] = input_capacitance(values)
    return figures


def block_parameters(header, netlist, vdd, folder):
    timing = clock_run(header, netlist, vdd, folder)
    edge = checked("edge_s", timing.edge_s)
    plain, units = netlist_capacitance(netlist, ROTATING + HISTORY + SWITCHED)
    sizes = mim_sizes(units)
    values, charge = switch_run(header, netlist, vdd, folder, edge, sizes)
    unit_value = unit_values(values, sizes)
    capacitance = node_capacitance(values, plain, units, unit_value)
    coupling = coupling_capacitance(netlist, list(zip(HISTORY, SWITCHED)))
    switched = switched_capacitance(values, plain, units, unit_value, capacitance, coupling=coupling)
    follower = follower_run(header, netlist, vdd, folder)
    sampling = sampling_run(header, netlist, vdd, folder, SOURCE_R + resistance(values, "r_sample"),
                            float(np.mean([capacitance[node] for node in ROTATING])),
                            checked("follower_out_cm_v", follower["follower_out_cm_v"]), timing.t_on_s)

    figures = {
        "r_sample_ohm": resistance(values, "r_sample"),
        "r_share_ohm": resistance(values, "r_share"),
        "q_inject_c": charge,
        "c_rotating_f": tuple(capacitance[node] for node in ROTATING),
        "c_history_f": tuple(capacitance[node] for node in HISTORY),
        "c_switched_f": switched,
        "r_mode_ohm": resistance(values, "r_mode"),
        "mim_w_um": tuple(float(width) for width, _ in sizes),
        "mim_l_um": tuple(float(length) for _, length in sizes),
        "mim_unit_f": tuple(unit_value[size] for size in sizes),
        "t_on_s": timing.t_on_s,
        "gap_s": timing.gap_s,
        "phase_delay_s": timing.phase_delay_s,
        "edge_s": edge,
        "sample_after_edge_s": timing.sample_after_edge_s,
        "sample_after_phase_s": timing.sample_after_phase_s,
        **follower,
        **sampling,
    }
    for name, value in figures.items():
        for item in value if isinstance(value, tuple) else (value,):
            checked(name, float(item))
    if abs(timing.t_on_s + timing.gap_s - SLOT) > 0.02 * SLOT:
        raise MeasureError(f"width {timing.t_on_s:.4g} s and gap {timing.gap_s:.4g} s do not fill a slot")
    if not figures["t_sample_s"] <= timing.t_on_s:
        raise MeasureError(f"the sampling gates conduct for {figures['t_sample_s']:.4g} s, longer than "
                           f"the phases' {timing.t_on_s:.4g} s")
    return Blocks(**figures)


# tone run

def tone_gains(table, settle, window, probe=None, tones=TONES[1]):
    """Complex gain at each tone: held differential samples over the source EMF, or a
    probe's pair of nodes read at the instants that the ADC opens."""
    if probe is None:
        times, held_p = held_samples(table["time"], table["v(track)"], table["v(holdp)"])
        _, held_n = held_samples(table["time"], table["v(track)"], table["v(holdn)"])
        diff = held_p - held_n
    else:
        plus, minus = PROBES[probe]
        times = falling_edges(table["time"], table["v(track)"])
        diff = np.interp(times, table["time"], table[plus] - table[minus])
    keep = (times >= settle) & (times < settle + window)
    if times[0] > settle or times[-1] < settle + window - 2 * 5 * SLOT:
        raise MeasureError("the samples do not cover the fit window")
    amplitudes, phases = fit_tones(times[keep], diff[keep], tones.freqs)
    gains = {}
    for f, source_phase, amplitude, phase in zip(tones.freqs, tones.phases, amplitudes, phases):
        gains[f] = complex(amplitude / TONE_EMF * np.exp(1j * (phase - source_phase)))
    return gains


def tone_run(header, netlist, vdd, folder, settle=None, window=None, record_from=None, mode=1):
    """The tone run's gains and ADC instant in one mode, on gate lines driven at the
    clock run's timing. The record starts two samples ahead of the fit window unless
    record_from is given."""
    tones = TONES[mode]
    settle = tones.settle if settle is None else settle
    window = tones.window if window is None else window
    tones = replace(tones, settle=settle, window=window)
    params = {"mode": f"{mode:d}", "emf": f"{TONE_EMF:g}", "settle": f"{settle:.6g}", "window": f"{window:.6g}"}
    for k, (f, phase) in enumerate(zip(tones.freqs, tones.phases), start=1):
        params[f"f{k}"], params[f"ph{k}"] = f"{f:.10g}", f"{phase:.2f}"
    if record_from is not None:
        params["record_from"] = f"{record_from:.6g}"
    clock = read_table(os.path.join(folder, "clock", CLOCK_RECORD),
                       ["time"] + [f"v({p})" for p in PHASES] + [f"v({p}_b)" for p in PHASES])
    folder = os.path.join(folder, tones.folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, PHASE_SOURCES), "w") as handle:
        handle.write("\n".join(phase_sources(clock, vdd)) + "\n")
    run_deck(folder, "tones", deck_text("tones", header, netlist, params), [TONE_RECORD])
    table = read_table(os.path.join(folder, TONE_RECORD),
                       ["time", "v(p4s0)", "v(p4s1)", "v(track)", "v(holdp)", "v(holdn)",
                        *sum(PROBES.values(), ())])
    instant = tuple(checked("sample_after_phase_s", value) for value in sample_after_phase(table, vdd))
    gains = tone_gains(table, settle, window, tones=tones)
    probes = {probe: tone_gains(table, settle, window, probe, tones) for probe in PROBES}
    for f, gain in [*gains.items(), *(item for found in probes.values() for item in found.items())]:
        checked(f"gain at {f:g} Hz", abs(gain), (0.01, 1.0))
    return ToneRun(gains=gains, sample_after_phase_s=instant, probes=probes)


def main():
    env = os.environ
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not env.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)}")
        header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
        vdd = float(env["SIGNOFF_VDD"])
        blocks = block_parameters(header, netlist, vdd, folder)
        tones = tone_run(header, netlist, vdd, folder)
        # The tone run's p4 sources repeat the clock generator's p4, and its ADC track is
        # the clock run's, so the ADC must open as far into p4 in both.
        for line, tone_delay, clock_delay in zip(P4_LINES, tones.sample_after_phase_s,
                                                 blocks.sample_after_phase_s):
            if abs(tone_delay - clock_delay) > 0.01e-9:
                raise MeasureError(f"the ADC opens {tone_delay * 1e9:.4f} ns after {line} rises in the "
                                   f"tone run, {clock_delay * 1e9:.4f} ns in the clock generator's")
    except (MeasureError, ValueError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1

    for field in fields(Blocks):
        value = getattr(blocks, field.name)
        if isinstance(value, tuple):
            for index, item in enumerate(value):
                print(f"{field.name}_{index} = {item:.6g}")
        else:
            print(f"{field.name} = {value:.6g}")
    for f, gain in tones.gains.items():
        label = f"{f / 1e6:g}m" if f >= 1e6 else f"{f / 1e3:g}k"
        print(f"gain_{label}_db = {20 * np.log10(abs(gain)):.6g}")
        print(f"phase_{label}_deg = {np.degrees(np.angle(gain)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
