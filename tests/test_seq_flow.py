import os
import shutil

import pytest

from muniir.seq_flow import (
    FlowReportError,
    corner_slacks,
    derate_percent,
    figures,
    leakage_watts,
    main,
    route_violations,
    worst_slack,
)

CASES = os.path.join(os.path.dirname(__file__), "cases", "seq_flow")
TAIL = os.path.join("sky130hd", "sequencer", "base")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def build_tree(root, corners="corners_slow_setup.rpt"):
    """A flow folder laid out as the ORFS Makefile leaves it, from the case files."""
    placed = {
        ("logs", "5_2_route.log"): "route_clean.log",
        ("logs", "6_report.log"): "final_report.log",
        ("reports", "6_corners.rpt"): corners,
        ("reports", "6_finish.rpt"): "finish_power.rpt",
        ("results", "6_1_fill.sdc"): "derate_5.sdc",
    }
    for (kind, name), source in placed.items():
        folder = os.path.join(root, kind, TAIL)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(CASES, source), os.path.join(folder, name))
    for library in ("fast_excerpt.lib", "slow_excerpt.lib"):
        shutil.copy(os.path.join(CASES, library), root)
    return str(root)


# detailed-route violations

def test_clean_route_reads_zero():
    assert route_violations(case("route_clean.log")) == 0


def test_route_count_is_the_last_not_the_least():
    assert route_violations(case("route_left.log")) == 7


def test_route_without_its_end_fails():
    with pytest.raises(FlowReportError, match="did not complete"):
        route_violations(case("route_unfinished.log"))


def test_garbled_route_count_fails():
    with pytest.raises(FlowReportError, match="unparsed line"):
        route_violations(case("route_garbled.log"))


def test_route_log_without_counts_fails():
    with pytest.raises(FlowReportError, match="no violation count"):
        route_violations("[INFO DRT-0194] Start detail routing.\n")


# worst slack over the corners

def test_setup_at_slow_and_hold_at_fast():
    slacks = corner_slacks(case("corners_slow_setup.rpt"))
    assert worst_slack(slacks, "max") == pytest.approx(0.78)
    assert worst_slack(slacks, "min") == pytest.approx(0.17)


def test_setup_at_fast_and_hold_at_slow():
    slacks = corner_slacks(case("corners_fast_setup.rpt"))
    assert worst_slack(slacks, "max") == pytest.approx(0.71)
    assert worst_slack(slacks, "min") == pytest.approx(0.09)


def test_negative_slack_stays_negative():
    slacks = corner_slacks(case("corners_violated.rpt"))
    assert worst_slack(slacks, "max") == pytest.approx(-0.35)
    assert worst_slack(slacks, "min") == pytest.approx(-0.05)


def test_missing_corner_fails():
    slacks = corner_slacks(case("corners_no_fast.rpt"))
    with pytest.raises(FlowReportError, match="fast corner"):
        worst_slack(slacks, "max")


def test_garbled_slack_fails():
    with pytest.raises(FlowReportError, match="unparsed line"):
        corner_slacks(case("corners_garbled.rpt"))


def test_slack_against_its_verdict_fails():
    text = case("corners_slow_setup.rpt").replace(" 0.78   slack (MET)", "-0.78   slack (MET)")
    with pytest.raises(FlowReportError, match="disagree"):
        corner_slacks(text)


def test_report_without_paths_fails():
    with pytest.raises(FlowReportError, match="before the first path"):
        corner_slacks("No paths found.\n")


# derate read back from the written constraints

def test_derate_both_sides():
    assert derate_percent(case("derate_5.sdc")) == pytest.approx(5.0)


def test_derate_is_the_least_of_cells_and_nets():
    assert derate_percent(case("derate_split.sdc")) == pytest.approx(3.0)


def test_derate_late_only_fails():
    with pytest.raises(FlowReportError, match="no early derate"):
        derate_percent(case("derate_late_only.sdc"))


def test_no_derate_fails():
    with pytest.raises(FlowReportError, match="no set_timing_derate"):
        derate_percent(case("derate_none.sdc"))


def test_garbled_derate_fails():
    with pytest.raises(FlowReportError, match="unparsed line"):
        derate_percent(case("derate_garbled.sdc"))


# leakage at the fast corner

def test_leakage_of_the_named_corner():
    text = case("finish_power.rpt")
    assert leakage_watts(text, "fast") == pytest.approx(1.95e-6)
    assert leakage_watts(text, "slow") == pytest.approx(9.30e-11)


def test_leakage_follows_the_corner_label():
    text = case("finish_power.rpt")
    swapped = text.replace("Corner: slow", "Corner: other").replace("Corner: fast", "Corner: slow")
    swapped = swapped.replace("Corner: other", "Corner: fast")
    assert leakage_watts(swapped, "fast") == pytest.approx(9.30e-11)


def test_report_without_power_section_fails():
    text = case("finish_power.rpt").replace("finish report_power", "finish report_area")
    with pytest.raises(FlowReportError, match="no report_power section"):
        leakage_watts(text, "fast")


def test_garbled_power_total_fails():
    text = case("finish_power.rpt").replace("1.95e-06", "1.95e-O6")
    with pytest.raises(FlowReportError, match="not a number"):
        leakage_watts(text, "fast")


# the whole bench on a flow folder

def test_figures_of_a_flow_folder(tmp_path):
    values = figures(build_tree(tmp_path))
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(0.78)
    assert values["hold_slack_ns"] == pytest.approx(0.17)
    assert values["derate_pct"] == pytest.approx(5.0)
    # 1.95 uW at the fast library's 1.95 V
    assert values["leakage_fast_ua"] == pytest.approx(1.0)


def test_main_prints_each_figure(tmp_path, capsys):
    assert main(["seq_flow", build_tree(tmp_path, "corners_fast_setup.rpt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 0",
        "setup_slack_ns = 0.71",
        "hold_slack_ns = 0.09",
        "derate_pct = 5",
        "leakage_fast_ua = 1",
    ]


def test_voltage_comes_from_the_fast_library(tmp_path):
    root = build_tree(tmp_path)
    shutil.copy(os.path.join(CASES, "slow_excerpt.lib"), os.path.join(root, "fast_excerpt.lib"))
    assert figures(root)["leakage_fast_ua"] == pytest.approx(1.95 / 1.6)


@pytest.mark.parametrize("missing", [
    os.path.join("logs", TAIL, "5_2_route.log"),
    os.path.join("logs", TAIL, "6_report.log"),
    os.path.join("reports", TAIL, "6_corners.rpt"),
    os.path.join("reports", TAIL, "6_finish.rpt"),
    os.path.join("results", TAIL, "6_1_fill.sdc"),
    "fast_excerpt.lib",
])
def test_missing_file_fails(tmp_path, capsys, missing):
    root = build_tree(tmp_path)
    os.remove(os.path.join(root, missing))
    assert main(["seq_flow", root]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert os.path.basename(missing) in output.err
