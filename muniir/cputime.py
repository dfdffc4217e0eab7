"""CPU seconds of every bench run under a signoff build folder, from ngspice's rusage.

Run as `python3 -m muniir.cputime build/signoff`. Each run folder of a deck bench holds
run.log, whose "Total analysis time (seconds)" is the CPU time of its analyses.
"""

import os
import re
import sys
from collections import defaultdict

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def analysis_seconds(log_text):
    """CPU seconds of the analyses in one ngspice log, or None if it has no rusage."""
    found = ANALYSIS.findall(log_text)
    return float(found[-1]) if found else None


def collect(root):
    """Seconds per (configuration run, bench, corner): a sum over samples and a count."""
    table = defaultdict(lambda: [0.0, 0, 0])
    for folder, _, files in os.walk(root):
        if "run.log" not in files:
            continue
        parts = os.path.relpath(folder, root).split(os.sep)
        if "spec" not in parts or len(parts) < parts.index("spec") + 3:
            continue
        at = parts.index("spec")
        corner = parts[at + 2].split("_sample_")[0]
        # a planted fault's runs (NAME/faults/FAULT/run/spec/...) count apart from the rows'
        run = f"{parts[0]} fault {parts[2]}" if at >= 3 and parts[1] == "faults" else parts[0]
        key = (run, parts[at + 1], corner)
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            seconds = analysis_seconds(handle.read())
        entry = table[key]
        if seconds is None:
            entry[2] += 1
        else:
            entry[0] += seconds
            entry[1] += 1
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m muniir.cputime BUILD_FOLDER", file=sys.stderr)
        return 2
    table = collect(argv[1])
    if not table:
        print(f"no bench run logs under {argv[1]}")
        return 1
    print(f"{'run':48} {'bench':12} {'corner':8} {'runs':>5} {'CPU min':>8}  unread")
    for (run, bench, corner), (seconds, count, unread) in sorted(table.items()):
        print(f"{run:48} {bench:12} {corner:8} {count:5d} {seconds / 60:8.2f}  {unread}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
