"""Offset statistics of a fixed-seed mismatch run, one line a corner.

Run as `python3 -m muniir.mismatch FOLDER`, where FOLDER holds one `signoff sim --out`
folder a corner (for example build/mismatch/slow). Each sample's run.log must print
`offset_mv = value` exactly once.
"""

import math
import os
import re
import sys

FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


class MismatchError(Exception):
    """A sample folder that cannot give its offset."""


def sample_offset(log_text, where):
    found = FIGURE.findall(log_text)
    if len(found) != 1:
        raise MismatchError(f"{where}: {len(found)} offset_mv lines, expected one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MismatchError(f"{where}: offset_mv is not a number: {found[0]!r}") from error
    if not math.isfinite(value):
        raise MismatchError(f"{where}: offset_mv is not finite")
    return value


def corner_offsets(folder):
    """Offsets in mV of every sample under one corner's run folder, by sample number."""
    offsets = {}
    for path, _, files in os.walk(folder):
        match = re.search(r"_sample_(\d+)$", path)
        if not match:
            continue
        if "run.log" not in files:
            raise MismatchError(f"{path}: no run.log")
        with open(os.path.join(path, "run.log"), errors="replace") as handle:
            offsets[int(match.group(1))] = sample_offset(handle.read(), path)
    if len(offsets) < 2:
        raise MismatchError(f"{folder}: {len(offsets)} samples found, need at least two")
    return [offsets[key] for key in sorted(offsets)]


def statistics(values):
    """Mean, sample standard deviation, and mean minus and plus three sigma."""
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m muniir.mismatch FOLDER", file=sys.stderr)
        return 2
    corners = sorted(name for name in os.listdir(argv[1]) if os.path.isdir(os.path.join(argv[1], name)))
    if not corners:
        print(f"{argv[1]}: no corner folders", file=sys.stderr)
        return 1
    print(f"{'corner':8} {'samples':>7} {'mean mV':>8} {'sigma mV':>9} {'-3 sigma':>9} {'+3 sigma':>9}")
    try:
        for corner in corners:
            values = corner_offsets(os.path.join(argv[1], corner))
            mean, sigma, low, high = statistics(values)
            print(f"{corner:8} {len(values):7d} {mean:8.3f} {sigma:9.3f} {low:9.3f} {high:9.3f}")
    except MismatchError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
