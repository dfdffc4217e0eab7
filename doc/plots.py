#!/usr/bin/env python3
"""Plots of the datasheet, drawn from a run's spec folder."""

import argparse
import math
import os
import re
import sys
import tomllib

import numpy as np

# run as doc/plots.py, so the project's own package is one folder up
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from muniir import post  # noqa: E402
from muniir.measure import MeasureError  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "muniir.limits.toml")
# the 2 MHz mode's rows are the project's own
OWN_ROWS = os.path.join(ROOT, "signoff", "muniir.toml")

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
MARKERS = {"tt": "o", "slow": "s", "fast": "^"}

MODEL_COLUMNS = ("freq_hz", "gain_db", "nf_db", "nf_source_db", "nf_sampling_db",
                 "nf_sharing_db", "nf_follower_db")
SWEEP_COLUMNS = ("zeq_over_rs", "nf_ref_db", "nf_design_db")

NF_BAND = (0.1e6, 1e6)
NF_BAND_WIDE = (0.2e6, 2e6)
SOURCE_OHM = 2.5e3
OUTPUT_RATE = 32e6
ROTATING_PAIRS = 5

FREQUENCY_TICKS = (0.1, 0.25, 0.5, 1, 2, 5, 10)
FIGURE_SIZE = (6.4, 4.0)
DPI = 100



def read_curves(path, columns, finite=None):
    """Named columns of a CSV of numbers under one header line, the first of them rising."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks columns {missing}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number} is not numbers: {line!r}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} rows of numbers, need at least two")
    data = np.array(rows)
    table = {name: data[:, header.index(name)] for name in columns}
    if not all(np.all(np.isfinite(table[name])) for name in (finite or columns)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[columns[0]]) <= 0):
        raise MeasureError(f"{path}: {columns[0]} does not rise")
    return table


def model_curves(run):
    return {corner: read_curves(os.path.join(run, "model", corner, "model_curves.csv"), MODEL_COLUMNS,
                           finite=MODEL_COLUMNS[:2])
            for corner in CORNERS}


def model_curves_wide(run):
    return {corner: read_curves(os.path.join(run, "model", corner, "model_curves_wide.csv"), MODEL_COLUMNS,
                           finite=MODEL_COLUMNS[:2])
            for corner in CORNERS}


def sweep_curves(run):
    """The sweep bench's curve at the reference conditions, and the model bench's at this
    design's own, on one grid of Zeq/Rs."""
    reference = read_curves(os.path.join(run, "sweep", "tt", "sweep.csv"), SWEEP_COLUMNS[:2])
    design_path = os.path.join(run, "model", "tt", "sweep_design.csv")
    design = read_curves(design_path, (SWEEP_COLUMNS[0], SWEEP_COLUMNS[2]))
    if not np.array_equal(reference["zeq_over_rs"], design["zeq_over_rs"]):
        raise MeasureError(f"{design_path} is not on the sweep bench's grid of Zeq/Rs")
    log = os.path.join(run, "model", "tt", "command.log")
    try:
        with open(log, errors="replace") as handle:
            point = design_point(handle.read(), log)
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from error
    return reference | design | {"design": point}


def tone_gains(run):
    """Gain in dB of each tone at each corner, as the tones post script computes it."""
    gains = {}
    for corner in CORNERS:
        figures = post.tones(os.path.join(run, "tones", corner))
        gains[corner] = np.array([figures[f"gain_{int(f / 1e3)}k_db"] for f in post.TONE_FREQS])
    return gains


def tone_gains_wide(runs):
    """Gain in dB of each tone of the 2 MHz mode at each corner found in the runs' spec
    folders, the first run first. CI does not run the deck, so the records usually come
    from make wide-corners' runs; tt must be among them."""
    gains = {}
    for corner in CORNERS:
        for run in runs:
            folder = os.path.join(run, "tones_wide", corner)
            if os.path.isdir(folder):
                figures = post.tones_wide(folder)
                gains[corner] = np.array([figures[f"gain_{int(round(f / 1e3))}k_db"]
                                          for f in post.TONE_FREQS_WIDE])
                break
    if "tt" not in gains:
        raise MeasureError(f"no tones_wide record at tt in {', '.join(runs)}")
    return gains


def positive_figure(log_text, name, where):
    """The one positive figure that a bench printed as `name = value`."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{where}: {len(found)} {name} lines, expected one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasureError(f"{where}: {name} is not a number: {found[0]!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{where}: {name} is {value}")
    return value


def ready_us(log_text, where):
    return positive_figure(log_text, "ready_us", where)


def wake_record(run):
    folder = os.path.join(run, "wake", "tt")
    times, diff = post.differential_samples(folder, "wake.dat")
    log = os.path.join(folder, "run.log")
    try:
        with open(log, errors="replace") as handle:
            ready = ready_us(handle.read(), log)
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from error
    return times, diff, ready


def sweep_minimum(ratios, nf_db):
    """Zeq/Rs and noise figure at the lowest point of a sweep."""
    index = int(np.argmin(nf_db))
    return float(ratios[index]), float(nf_db[index])


def design_zeq_over_rs(cap):
    """Zeq/Rs of the kernel: one rotating capacitor charged every slot, against the source."""
    return 1 / (ROTATING_PAIRS * OUTPUT_RATE * cap * SOURCE_OHM)


def design_point(log_text, where):
    """The model bench's own Zeq/Rs of the design, from the figures that it printed."""
    return positive_figure(log_text, "zeq_over_rs", where)


def read_limits():
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    with open(OWN_ROWS, "rb") as handle:
        own = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return {"nf": rows["noise_figure"]["max"], "nf_stretch": rows["noise_figure_stretch"]["max"],
            "nf_wide": own["noise_figure_wide"]["max"],
            "optimum": (rows["noise_optimum"]["min"], rows["noise_optimum"]["max"])}


def new_figure():
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def frequency_axis(axes):
    axes.set_xscale("log")
    axes.set_xticks(FREQUENCY_TICKS, [f"{tick:g}" for tick in FREQUENCY_TICKS])
    axes.minorticks_off()
    axes.set_xlabel("frequency (MHz)")


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py, matplotlib"})
    pyplot.close(figure)
    return path


# Gain against frequency

def plot_gain(gains, curves, out, freqs=post.TONE_FREQS, bench="tones", mode="1 MHz",
              name="gain.png"):
    figure, axes = new_figure()
    for corner in CORNERS:
        if corner in gains:
            axes.plot(freqs / 1e6, gains[corner], MARKERS[corner], color=COLOURS[corner],
                      label=f"{corner}, {bench} bench")
        if curves:
            axes.plot(curves[corner]["freq_hz"] / 1e6, curves[corner]["gain_db"], "-",
                      color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
    frequency_axis(axes)
    axes.set_ylabel("gain, source EMF to held samples (dB)")
    axes.set_title(f"Gain of the whole filter, {mode} mode")
    notes = []
    if not curves:
        notes.append("model curves not drawn (--no-model)")
    absent = [corner for corner in CORNERS if corner not in gains]
    if absent:
        notes.append(f"no {bench} record at {', '.join(absent)}")
    if notes:
        axes.text(0.02, 0.04, "; ".join(notes), transform=axes.transAxes, fontsize=8)
    axes.legend(fontsize=8, ncol=2 if curves else 1)
    return save(figure, out, name)


# Noise figure against frequency

def plot_noise_figure(curves, limits, out, band=NF_BAND, limit="nf", stretch="nf_stretch",
                      mode="1 MHz", name="noise_figure.png"):
    figure, axes = new_figure()
    for corner in CORNERS:
        axes.plot(curves[corner]["freq_hz"] / 1e6, curves[corner]["nf_db"], "-",
                  color=COLOURS[corner], label=corner)
    axes.axhline(limits[limit], color="black", linewidth=1, label=f"limit {limits[limit]:g} dB")
    if stretch:
        axes.axhline(limits[stretch], color="black", linestyle=":", linewidth=1,
                     label=f"stretch {limits[stretch]:g} dB")
    axes.axvspan(band[0] / 1e6, band[1] / 1e6, color="grey", alpha=0.12, label="band of the mean")
    frequency_axis(axes)
    # the curves rise steeply above the band, so the axis stops a little above the limit
    in_band = [curves[corner]["nf_db"][(curves[corner]["freq_hz"] >= band[0])
                                       & (curves[corner]["freq_hz"] <= band[1])]
               for corner in CORNERS]
    floor = limits[stretch] if stretch else limits[limit]
    lowest = min([floor] + [float(np.min(values)) for values in in_band if len(values)])
    highest = max([limits[limit]] + [float(np.max(values)) for values in in_band if len(values)])
    axes.set_ylim(lowest - 1, highest + 6)
    axes.set_ylabel("noise figure (dB)")
    axes.set_title(f"Noise figure against 5 kohm differential, {mode} mode, model estimate")
    axes.legend(fontsize=8)
    return save(figure, out, name)


# Noise figure against Zeq/Rs

def plot_sweep(sweep, limits, out):
    figure, axes = new_figure()
    ratios = sweep["zeq_over_rs"]
    axes.plot(ratios, sweep["nf_ref_db"], "-", color="tab:blue", label="reference conditions")
    axes.plot(ratios, sweep["nf_design_db"], "-", color="tab:orange",
              label="this design, band-averaged")
    for column, colour in (("nf_ref_db", "tab:blue"), ("nf_design_db", "tab:orange")):
        best_ratio, best_nf = sweep_minimum(ratios, sweep[column])
        axes.plot(best_ratio, best_nf, "v", color=colour, markersize=8)
        axes.annotate(f"minimum {best_ratio:.2f}", (best_ratio, best_nf), textcoords="offset points",
                      xytext=(4, 6), fontsize=8, color=colour)
    axes.axvspan(*limits["optimum"], color="grey", alpha=0.12,
                 label=f"optimum row, {limits['optimum'][0]:g} to {limits['optimum'][1]:g}")
    design = sweep["design"]
    cap = 1 / (ROTATING_PAIRS * OUTPUT_RATE * design * SOURCE_OHM)
    axes.axvline(design, color="black", linestyle="--", linewidth=1,
                 label=f"this design, Cs {cap * 1e12:.2f} pF: {design:.2f}")
    axes.set_xlabel("Zeq / Rs")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure against Zeq/Rs at tt, model estimate")
    axes.legend(fontsize=8)
    return save(figure, out, "sweep.png")


# Wake transient

def plot_wake(times, diff, ready, out):
    figure, axes = new_figure()
    axes.plot(times * 1e6, diff * 1e3, ".", markersize=2, color="tab:blue",
              label="held output")
    marks = ((post.WAKE_EN, "en rises", "tab:green", "--"),
             (post.WAKE_EN + ready * 1e-6, f"ready rises, en + {ready:.2f} us", "tab:red", "-"),
             (post.WAKE_EN + post.WAKE_CHECK, "settling judged", "grey", ":"),
             (post.WAKE_END, "en falls", "tab:green", ":"))
    for time, label, colour, style in marks:
        axes.axvline(time * 1e6, color=colour, linestyle=style, linewidth=1, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("held samples of voutp - voutn (mV)")
    axes.set_title("Wake at tt, 100 mV differential DC input")
    axes.legend(fontsize=8, loc="lower left", bbox_to_anchor=(0.3, 0.03))
    return save(figure, out, "wake.png")


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description=__doc__)
    parser.add_argument("run", help="a run's spec folder, such as build/signoff/muniir/spec")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--no-model", action="store_true",
                        help="draw without the model's files: gain without its curves, and wake")
    parser.add_argument("--wide", action="append", default=[], metavar="RUN",
                        help="a further spec folder with tones_wide records, such as "
                             "build/wide/slow/spec from make wide-corners, searched after RUN")
    arguments = parser.parse_args(argv[1:])

    # every input before any plot, so a missing one writes nothing
    try:
        gains = tone_gains(arguments.run)
        gains_wide = tone_gains_wide([arguments.run, *arguments.wide])
        wake = wake_record(arguments.run)
        curves = curves_wide = sweep = None
        if not arguments.no_model:
            curves = model_curves(arguments.run)
            curves_wide = model_curves_wide(arguments.run)
            sweep = sweep_curves(arguments.run)
        limits = read_limits()
    except (MeasureError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    os.makedirs(arguments.out, exist_ok=True)
    written = [plot_gain(gains, curves, arguments.out),
               plot_gain(gains_wide, curves_wide, arguments.out, post.TONE_FREQS_WIDE, "tones_wide",
                         "2 MHz", "gain_wide.png"),
               plot_wake(*wake, arguments.out)]
    if not arguments.no_model:
        written += [plot_noise_figure(curves, limits, arguments.out),
                    plot_noise_figure(curves_wide, limits, arguments.out, NF_BAND_WIDE, "nf_wide", None,
                                      "2 MHz", "noise_figure_wide.png"),
                    plot_sweep(sweep, limits, arguments.out)]
    for path in written:
        print(f"{path} {os.path.getsize(path)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
