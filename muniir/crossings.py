"""Block benches at the crossings of the corner ranges, run once outside CI, and their table.

Run as `python3 -m muniir.crossings` (`make crossings`) from the project's root.
"""

import os
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass

CROSSINGS = {
    "cold_high": "ss, 1.98 V, -40 C, res and cap high",
    "hot_low": "ff, 1.62 V, 85 C, res and cap low",
    "ss_rc_low": "ss, 1.62 V, -40 C, res and cap low",
    "ff_rc_high": "ff, 1.98 V, 85 C, res and cap high",
}

# configuration, benches and cores of each group of runs
GROUPS = [
    ("crossings/muniir.toml", ["clockgen", "follower", "divider", "sequencer"], 2),
    ("crossings/kernel.toml", ["kernel_tones"], 1),
]
KERNEL_LAYOUT = "build/layout/kernel.gds"
OUT = "build/crossings"

ROW = re.compile(r"^row (?P<name>\w+), (?P<verdict>met|missed)(?: on the (?P<netlist>[a-z ]+?))?: "
                 r"(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>\w+)$")
OTHER_ROW = re.compile(r"^row (?P<name>\w+), (?P<text>.*)$")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    value: float | None
    unit: str
    limit: str
    missed: bool
    note: str = ""


def parse_rows(text, corner):
    """Verdicts that `signoff sim` printed for the rows of one run at one corner."""
    rows = {}
    for line in text.splitlines():
        found = ROW.match(line)
        if found:
            if found["where"] != corner:
                raise CrossingError(f"row {found['name']} was judged at {found['where']}, "
                                    f"not at {corner}")
            try:
                value = float(found["value"])
            except ValueError:
                raise CrossingError(f"row {found['name']} has no number: {line}") from None
            rows[found["name"]] = Row(value, found["unit"] or "", found["limit"],
                                      found["verdict"] == "missed")
            continue
        found = OTHER_ROW.match(line)
        if found:
            rows[found["name"]] = Row(None, "", "", True, found["text"])
    return rows


def included_rows(config, seen=None):
    """Row name to bench name, following the configuration's includes."""
    seen = set() if seen is None else seen
    if config in seen:
        return {}
    seen.add(config)
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include", [])
    rows = {}
    for path in [include] if isinstance(include, str) else include:
        rows.update(included_rows(path, seen))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec["figure"].split(".")[0]
    return rows


def run_group(config, benches, cores, corner, schematic):
    """One `signoff sim` run of a group of benches at one crossing; its printed text."""
    name = os.path.splitext(os.path.basename(config))[0]
    out = os.path.join(OUT, f"{name}-{corner}")
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", str(cores),
               "--out", out]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    os.makedirs(OUT, exist_ok=True)
    with open(f"{out}.log", "w") as handle:
        handle.write(" ".join(command) + "\n" + text)
    return text


def cell(row):
    if row is None:
        return "no figure"
    if row.value is None:
        return row.note
    text = f"{row.value:.4g}"
    return f"{text} (missed)" if row.missed else text


def table_rst(results, order):
    """The figures as an RST list table: a line per row, a column per crossing."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - bench", "     - row", "     - limit"]
    lines += [f"     - {corner}" for corner in CROSSINGS]
    for bench, name in order:
        by_corner = results.get((bench, name), {})
        known = next((row for row in by_corner.values() if row and row.value is not None), None)
        limit = f"{known.limit} {known.unit}".strip() if known else ""
        lines += [f"   * - {bench}", f"     - {name}", f"     - {limit}"]
        lines += [f"     - {cell(by_corner.get(corner))}" for corner in CROSSINGS]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m muniir.crossings", file=sys.stderr)
        return 2
    schematic = not os.path.exists(KERNEL_LAYOUT)
    results = {}
    order = []
    failed = []
    for config, benches, cores in GROUPS:
        owners = {row: bench for row, bench in included_rows(config).items() if bench in benches}
        order += sorted(((bench, row) for row, bench in owners.items()),
                        key=lambda item: (benches.index(item[0]), item[1]))
        for corner in CROSSINGS:
            kernel_schematic = schematic and "kernel_tones" in benches
            text = run_group(config, benches, cores, corner, kernel_schematic)
            rows = parse_rows(text, corner)
            for row, bench in owners.items():
                results.setdefault((bench, row), {})[corner] = rows.get(row)
                if rows.get(row) is None or rows[row].value is None:
                    failed.append(f"{row} at {corner}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    table = table_rst(results, order)
    with open(os.path.join(OUT, "table.rst"), "w") as handle:
        handle.write(table)
    print(table)
    print(f"kernel_tones on the {'schematic' if schematic else 'extraction'}")
    print(f"CPU minutes of all runs: {minutes:.1f}")
    if failed:
        print("no figure: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
