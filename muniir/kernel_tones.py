"""Kernel-alone tones bench: the kernel on bench phases, fitted at the ADC's sampling instants.

Run by signoff as a command bench (signoff/kernel.toml), one corner a run.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from muniir.measure import MeasureError, read_table
from muniir.post import TONE_FREQS, TONE_FREQS_WIDE, tone_figures


@dataclass(frozen=True)
class Corner:
    gap_min_ns: float
    gap_max_ns: float
    edge_ps: float
    phase_delay_ns: float
    follower_cin_ff: float


# Phase timing and follower load at each corner, from block runs
# (`signoff sim signoff/muniir.toml BENCH --corner CORNER`) with the phase drivers sized
# for the extracted phase lines and the follower at 150 uA
#   gap_min_ns, gap_max_ns, edge_ps: benches/blocks/clockgen.sp (gap_min_ns, gap_max_ns,
#     edge_max_ps), whose phase lines carry the extracted kernel.
#   phase_delay_ns: rising clk at the clock generator's input to the next phase's rise,
#     both at half swing, the mean over slots 4, 9 and 10 from the same deck with that
#     measure added. The sequencer's clock enable gate ahead of it is left out.
#   follower_cin_ff: benches/blocks/follower.sp (cin_ff), follower of 150 uA on 60 pF
#     with a 50 x 14/1 um input device.
CORNERS = {
    "tt": Corner(0.464, 0.499, 150, 1.413, 109.2),
    "slow": Corner(0.686, 0.742, 173, 2.076, 98.0),
    "fast": Corner(0.366, 0.388, 149, 1.105, 113.1),
    # crossings of the corner ranges (crossings/corners.toml), for `make crossings`:
    # gaps, edges, phase delay and follower load from the same two block benches at each
    # crossing (`signoff sim crossings/muniir.toml clockgen follower --corner CROSSING`)
    "cold_high": Corner(0.445, 0.477, 134, 1.363, 89.8),
    "hot_low": Corner(0.490, 0.520, 174, 1.462, 117.8),
    "ss_rc_low": Corner(0.687, 0.741, 172, 2.078, 77.9),
    "ff_rc_high": Corner(0.366, 0.387, 149, 1.106, 150.8),
}

SLOT = 6.25e-9
# The whole circuit's ADC opens its switch 4.025 ns after the clk edge that starts
# every fifth slot, the one where p4 is on (benches/tones.sp, spice/clockgen.spice).
SAMPLE_AFTER_EDGE = 4.025e-9
SAMPLE_SLOT = 4
# first clk edge, after the operating point with every switch off
FIRST_EDGE = 2e-9
SOURCE_R = 2.5e3


@dataclass(frozen=True)
class Mode:
    name: str
    freqs: np.ndarray
    window: tuple
    joined: bool
    record: str


# From vcm the 5 MHz gain is within 0.01 dB of its settled value after 1.5 us (0.13 dB
# after 1.0 us, at tt). The fit is by least squares, so 3 us need not hold whole
# periods of the 250 kHz grid: on the records of CI-4f7c9b1 every gain is within
# 0.006 dB and the -3 dB frequency within 0.3 kHz of those of 4 us, at each corner.
# The 2 MHz mode settles twice as fast; 1.5 us of its 500 kHz grid reads every gain
# within 0.012 dB and the -3 dB frequency within 3 kHz of 2 us, on the same records.
NARROW = Mode("narrow", TONE_FREQS, (1.5e-6, 4.5e-6), True, "kernel_tones.dat")
WIDE = Mode("wide", TONE_FREQS_WIDE, (1.0e-6, 2.5e-6), False, "kernel_tones_wide.dat")
WINDOW = NARROW.window
# starting phase of each tone, as in benches/tones.sp
TONE_PHASES = (0.00, 0.39, 1.57, 3.53, 6.28, 3.53, 1.57, 0.39)

ROTATING = [f"r{cap}{k}" for k in range(5) for cap in "ab"]
HISTORY = [f"ch{j}{half}" for j in (1, 2, 3) for half in "pn"]
PHASES = [f"p{k}s{s}" for s in (0, 1) for k in range(5)]
RECORD = NARROW.record

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def corner_timing(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise MeasureError(f"no phase timing or follower load for corner {name!r} "
                           f"(known: {', '.join(CORNERS)})") from None


def spice_number(text):
    """Value of a SPICE number with its scale suffix, or None if the text is not one."""
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def rotating_capacitance(path):
    """Wiring capacitance on each rotating node of the kernel, in farads.

    Every capacitor element of the kernel's subcircuit with a plain value counts on
    each rotating node that it touches, so one between two rotating nodes counts on
    both. A capacitor with a model name is a device (the MIM units) and is left out.
    The pieces of a net that an rc extraction names NET__N count on NET.
    """
    try:
        with open(path) as handle:
            lines = logical_lines(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read the netlist {path}: {error}") from error

    body = None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == "kernel":
            body = []
        elif body is not None and fields[0] == ".ends":
            break
        elif body is not None:
            body.append(fields)
    if not body:
        raise MeasureError(f"{path} holds no subcircuit kernel")

    seen = {name.split("__")[0] for fields in body for name in fields[1:]}
    unlabelled = [node for node in ROTATING if node not in seen]
    if unlabelled:
        raise MeasureError(f"{path}: rotating nodes {unlabelled} do not appear in the kernel")

    per_node = dict.fromkeys(ROTATING, 0.0)
    for fields in body:
        if not fields[0].startswith("c"):
            continue
        if len(fields) < 4:
            raise MeasureError(f"{path}: capacitor line too short: {' '.join(fields)}")
        value = spice_number(fields[3])
        if value is None:
            if re.fullmatch(r"[a-z_][a-z0-9_.]*", fields[3]):
                continue
            raise MeasureError(f"{path}: capacitor value not read: {' '.join(fields)}")
        for node in {name.split("__")[0] for name in fields[1:3]} & set(ROTATING):
            per_node[node] += value
    return per_node


def phase_sources(timing):
    """Bench drivers of the 20 phase lines, true and complement, with the corner's edges."""
    gap = 0.5 * (timing.gap_min_ns + timing.gap_max_ns) * 1e-9
    ramp = timing.edge_ps * 1e-12 / 0.8
    width = SLOT - gap - ramp
    period = len(PHASES) * SLOT
    lines = []
    for slot, phase in enumerate(PHASES):
        delay = FIRST_EDGE + slot * SLOT + timing.phase_delay_ns * 1e-9 - ramp / 2
        shape = f"{delay:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} {period:.6g}"
        lines.append(f"V{phase} {phase} 0 pulse(0 {{vdd}} {shape})")
        lines.append(f"V{phase}_b {phase}_b 0 pulse({{vdd}} 0 {shape})")
    return lines


def sample_times(window=WINDOW):
    """ADC sampling instants inside the fit window."""
    first = FIRST_EDGE + SAMPLE_SLOT * SLOT + SAMPLE_AFTER_EDGE
    times = first + 5 * SLOT * np.arange(int(window[1] / (5 * SLOT)) + 1)
    return times[(times >= window[0]) & (times < window[1])]


def deck(header, netlist, timing, vdd, mode=NARROW):
    vcm = vdd / 3
    window = mode.window
    stop = sample_times(window)[-1] + SLOT
    ports = " ".join(f"p{k}s1 p{k}s1_b p{k}s0 p{k}s0_b" for k in range(5))
    terms = [f"0.005*sin(6.2832e6*{f / 1e6:g}*time + {phi:.2f})"
             for f, phi in zip(mode.freqs, TONE_PHASES)]
    inner = [node for node in HISTORY + ROTATING if node not in ("ch3p", "ch3n")]
    inner += [f"{node}_sw" for node in HISTORY]
    gates = ["Vmode mode 0 {vdd}", "Vmode_b mode_b 0 0"] if mode.joined else \
        ["Vmode mode 0 0", "Vmode_b mode_b 0 {vdd}"]
    ics = [f"+ v(ch3p)={vcm:.6g} v(ch3n)={vcm:.6g}"]
    ics += [f"+ v(xker.{node})={vcm:.6g}" for node in inner]
    return "\n".join([
        f"kernel_tones: muniir kernel alone on bench phases, eight-tone transient, {mode.name} mode",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* source common mode from a bench divider at a third of the supply",
        "Rcmt vdd cm 2k",
        "Rcmb cm 0 1k",
        "",
        "* source: eight 10 mVpp differential tones, as in benches/tones.sp and tones_wide.sp",
        f"Bsrcp srcp cm V = 0.5*({terms[0]}",
        *[f"+ + {term}" for term in terms[1:-1]],
        f"+ + {terms[-1]})",
        "Bsrcn srcn cm V = -(V(srcp) - V(cm))",
        f"Rsp srcp vinp {SOURCE_R:g}",
        f"Rsn srcn vinn {SOURCE_R:g}",
        "",
        "* phases at the clock generator's gap and edges for this corner",
        *phase_sources(timing),
        "",
        "* precharge and pair shorts held off",
        "Vpre pre 0 0",
        "Vpre_b pre_b 0 {vdd}",
        "Vshort short 0 0",
        "Vshort_b short_b 0 {vdd}",
        "",
        "* mode gates, joined in the 1 MHz mode and parked in the 2 MHz mode",
        *gates,
        "",
        f"Xker vinp vinn ch3p ch3n {ports}",
        "+ pre pre_b short short_b mode mode_b cm vdd 0 kernel",
        "",
        "* input capacitance of each follower",
        f"Cloadp ch3p 0 {timing.follower_cin_ff:g}f",
        f"Cloadn ch3n 0 {timing.follower_cin_ff:g}f",
        "",
        "* history and rotating nodes start at vcm, so no precharge is simulated",
        ".ic",
        *ics,
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "save v(ch3p) v(ch3n)",
        f"tran 1n {stop:.6g} {window[0] - 2 * SLOT:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {mode.record} v(ch3p) v(ch3n)",
        "rusage all",
        ".endc",
        ".end",
        "",
    ])


def figures_from_record(path, mode=NARROW):
    table = read_table(path, ["time", "v(ch3p)", "v(ch3n)"])
    times = sample_times(mode.window)
    if table["time"][0] > times[0] or table["time"][-1] < times[-1]:
        raise MeasureError(f"{path} does not cover the sampling instants")
    diff = np.interp(times, table["time"], table["v(ch3p)"] - table["v(ch3n)"])
    return tone_figures(times, diff, mode.freqs)


def run_ngspice(folder, deck_text, mode=NARROW):
    """Run one mode's deck in its own folder under the bench's, and return the record's path."""
    folder = os.path.join(folder, mode.name)
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, "kernel_tones.sp")
    record = os.path.join(folder, mode.record)
    with open(deck_path, "w") as handle:
        handle.write(deck_text)
    if os.path.exists(record):
        os.remove(record)
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    # run.log, so that muniir.cputime finds the analysis time
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors or not os.path.exists(record):
        tail = "\n".join(log.splitlines()[-30:])
        raise MeasureError(f"ngspice failed (exit {result.returncode}):\n" + "\n".join(errors) + "\n" + tail)
    return record


def main():
    env = os.environ
    try:
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                                     "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not env.get(name)]
        if missing:
            raise MeasureError(f"not set: {', '.join(missing)}")
        timing = corner_timing(env["SIGNOFF_CORNER"])
        per_node = rotating_capacitance(env["SIGNOFF_NETLIST"])
        figures = []
        for mode in (NARROW, WIDE):
            record = run_ngspice(env["SIGNOFF_DIR"], deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                                          timing, float(env["SIGNOFF_VDD"]), mode), mode)
            figures.append((mode, figures_from_record(record, mode)))
    except MeasureError as error:
        print(f"kernel_tones: {error}", file=sys.stderr)
        return 1

    for mode, values in figures:
        for name, value in values.items():
            if mode is WIDE:
                name = name.replace("f3db", "f3db_wide").replace("rejection", "rejection_wide") \
                    .replace("gain_", "gain_wide_")
            print(f"{name} = {value:.6g}")
    print(f"rotating_ff = {sum(per_node.values()) * 1e15:.6g}")
    print(f"rotating_max_ff = {max(per_node.values()) * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
