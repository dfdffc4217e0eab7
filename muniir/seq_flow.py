"""Figures of the sequencer's OpenROAD flow, read from its own logs and reports."""

import math
import os
import re
import sys

PLATFORM = "sky130hd"
DESIGN = "sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")
LEAKAGE_CORNER = "fast"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = "Complete detail routing."
CORNER_LINE = re.compile(r"^Corner: (\w+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
READ_LIBERTY = re.compile(r"^read_liberty -corner (\w+) (\S+)\s*$")
READ_SDC = re.compile(r"^read_sdc (\S+)\s*$")
NOMINAL_VOLTAGE = re.compile(rf"^\s*nom_voltage\s*:\s*({NUMBER})\s*;", re.MULTILINE)

# set_timing_derate options: each narrows the derate to some of these values
DERATE_AXES = {
    "type": ("cell_delay", "net_delay"),
    "edge": ("rise", "fall"),
    "path": ("clock", "data"),
}
DERATE_FLAGS = {
    "-cell_delay": ("type", "cell_delay"),
    "-net_delay": ("type", "net_delay"),
    "-rise": ("edge", "rise"),
    "-fall": ("edge", "fall"),
    "-clock": ("path", "clock"),
    "-data": ("path", "data"),
}


class FlowReportError(Exception):
    """A flow log or report that is missing or cannot be read."""


def read_text(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from error


def to_number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowReportError(f"{where}: not a number: {text!r}") from error
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: not finite: {text!r}")
    return value


def route_violations(log_text, where="route log"):
    """Violations left by the detailed router, from its last iteration count."""
    counts = []
    done = False
    for line in log_text.splitlines():
        if "Number of violations" in line:
            match = ROUTE_COUNT.search(line)
            if not match:
                raise FlowReportError(f"{where}: unparsed line: {line.strip()!r}")
            counts.append(int(match.group(1)))
            done = False
        elif ROUTE_DONE in line:
            done = True
    if not counts:
        raise FlowReportError(f"{where}: no violation count from the detailed router")
    if not done:
        raise FlowReportError(f"{where}: detailed routing did not complete after its last count")
    return counts[-1]


def corner_slacks(report_text, where="corner report"):
    """Slack of every path in the report, as {(corner, 'max' or 'min'): [ns, ...]}."""
    slacks = {}
    blocks = re.split(r"^(?=Startpoint:)", report_text, flags=re.MULTILINE)
    for block in blocks:
        if not block.strip():
            continue
        corner = side = slack = None
        for line in block.splitlines():
            if line.startswith("Corner:"):
                match = CORNER_LINE.match(line)
                if not match:
                    raise FlowReportError(f"{where}: unparsed line: {line!r}")
                corner = match.group(1)
            elif line.startswith("Path Type:"):
                match = PATH_TYPE.match(line)
                if not match:
                    raise FlowReportError(f"{where}: unparsed line: {line!r}")
                side = match.group(1)
            elif "slack (" in line:
                match = SLACK_LINE.match(line)
                if not match:
                    raise FlowReportError(f"{where}: unparsed line: {line!r}")
                slack = to_number(match.group(1), where)
                met = match.group(2) == "MET"
                if (met and slack < 0) or (not met and slack > 0):
                    raise FlowReportError(f"{where}: slack and verdict disagree: {line.strip()!r}")
        if not block.startswith("Startpoint:"):
            raise FlowReportError(f"{where}: text before the first path: {block.strip()[:60]!r}")
        if corner is None or side is None or slack is None:
            raise FlowReportError(f"{where}: a path without its corner, type or slack")
        slacks.setdefault((corner, side), []).append(slack)
    return slacks


def worst_slack(slacks, side, where="corner report"):
    """Least slack of one side (max for setup, min for hold) over every corner."""
    worst = []
    for corner in CORNERS:
        if not slacks.get((corner, side)):
            raise FlowReportError(f"{where}: no {side} path at the {corner} corner")
        worst.append(min(slacks[(corner, side)]))
    return min(worst)


def derate_percent(sdc_text, where="sdc"):
    """Least global derate that the constraints apply early and late, in percent."""
    factors = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()[1:]
        chosen = {axis: set() for axis in DERATE_AXES}
        side = factor = None
        for word in words:
            if word in ("-early", "-late"):
                side = word[1:]
            elif word in DERATE_FLAGS:
                axis, value = DERATE_FLAGS[word]
                chosen[axis].add(value)
            elif re.fullmatch(NUMBER, word) and factor is None:
                factor = to_number(word, where)
            else:
                raise FlowReportError(f"{where}: unparsed line: {line!r}")
        if side is None or factor is None:
            raise FlowReportError(f"{where}: unparsed line: {line!r}")
        for axis, values in DERATE_AXES.items():
            chosen[axis] = chosen[axis] or set(values)
        for kind in chosen["type"]:
            for edge in chosen["edge"]:
                for path in chosen["path"]:
                    factors[(side, kind, edge, path)] = factor
    if not factors:
        raise FlowReportError(f"{where}: no set_timing_derate, so no derate was applied")
    margins = []
    for side in ("early", "late"):
        for kind in DERATE_AXES["type"]:
            for edge in DERATE_AXES["edge"]:
                for path in DERATE_AXES["path"]:
                    key = (side, kind, edge, path)
                    if key not in factors:
                        raise FlowReportError(f"{where}: no {side} derate on {edge} {path} {kind}")
                    factor = factors[key]
                    margins.append(1 - factor if side == "early" else factor - 1)
    return round(100 * min(margins), 6)


def final_inputs(log_text, where="final report log"):
    """Liberty file of each corner and the SDC that the final timing read."""
    libraries = {}
    sdc = None
    for line in log_text.splitlines():
        match = READ_LIBERTY.match(line)
        if match:
            libraries[match.group(1)] = match.group(2)
        match = READ_SDC.match(line)
        if match:
            sdc = match.group(1)
    if sdc is None:
        raise FlowReportError(f"{where}: no read_sdc line")
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise FlowReportError(f"{where}: no Liberty read for {', '.join(missing)}")
    return libraries, sdc


def nominal_voltage(liberty_text, where="liberty"):
    found = NOMINAL_VOLTAGE.findall(liberty_text)
    if not found:
        raise FlowReportError(f"{where}: no nom_voltage")
    value = to_number(found[0], where)
    if value <= 0:
        raise FlowReportError(f"{where}: nom_voltage {value} is not positive")
    return value


def leakage_watts(report_text, corner, where="finish report"):
    """Total leakage in W of one corner, from the report_power section of the report."""
    lines = report_text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.endswith(" report_power")]
    if not starts:
        raise FlowReportError(f"{where}: no report_power section")
    section = []
    for line in lines[starts[-1] + 1:]:
        if line.startswith("===="):
            break
        section.append(line)
    try:
        start = section.index(f"Corner: {corner}")
    except ValueError as error:
        raise FlowReportError(f"{where}: no power table for the {corner} corner") from error
    header = section[start + 1].split() if start + 1 < len(section) else []
    if header != ["Group", "Internal", "Switching", "Leakage", "Total"]:
        raise FlowReportError(f"{where}: unparsed power table header after Corner: {corner}")
    for line in section[start + 2:]:
        if line.startswith("Corner:"):
            break
        if line.startswith("Total"):
            words = line.split()
            if len(words) != 6 or not words[5].endswith("%"):
                raise FlowReportError(f"{where}: unparsed line: {line!r}")
            leakage = to_number(words[3], where)
            if leakage < 0:
                raise FlowReportError(f"{where}: negative leakage: {line!r}")
            return leakage
    raise FlowReportError(f"{where}: no Total row in the {corner} power table")


def figures(work):
    """The bench's figures from a flow folder (WORK_HOME of the flow)."""
    tail = os.path.join(PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", tail)
    reports = os.path.join(work, "reports", tail)
    results = os.path.join(work, "results", tail)

    route_log = os.path.join(logs, "5_2_route.log")
    final_log = os.path.join(logs, "6_report.log")
    corner_report = os.path.join(reports, "6_corners.rpt")
    finish_report = os.path.join(reports, "6_finish.rpt")

    values = {"route_violations": route_violations(read_text(route_log), route_log)}

    slacks = corner_slacks(read_text(corner_report), corner_report)
    values["setup_slack_ns"] = worst_slack(slacks, "max", corner_report)
    values["hold_slack_ns"] = worst_slack(slacks, "min", corner_report)

    # The SDC is taken from the final log's read_sdc by name, since a moved tree keeps its folders.
    libraries, sdc = final_inputs(read_text(final_log), final_log)
    sdc_path = os.path.join(results, os.path.basename(sdc))
    values["derate_pct"] = derate_percent(read_text(sdc_path), sdc_path)

    liberty = os.path.join(work, libraries[LEAKAGE_CORNER])
    volts = nominal_voltage(read_text(liberty), liberty)
    watts = leakage_watts(read_text(finish_report), LEAKAGE_CORNER, finish_report)
    values["leakage_fast_ua"] = watts / volts * 1e6
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m muniir.seq_flow FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FlowReportError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
