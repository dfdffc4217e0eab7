import os

import pytest

from muniir import crossings

CASES = os.path.join(os.path.dirname(__file__), "cases")


def rows():
    with open(os.path.join(CASES, "crossings_rows.log")) as handle:
        return crossings.parse_rows(handle.read(), "hot_low")


def test_met_and_missed_rows_are_read():
    found = rows()
    assert found["follower_gain"] == crossings.Row(0.916739, "", "at least 0.9", False)
    assert found["follower_pole"] == crossings.Row(9.2343, "MHz", "at least 16", True)
    assert found["follower_hd3"].value == pytest.approx(-104.16)
    assert found["divider_vcm"].limit == "at least -1, at most 1"
    assert found["clock_reopened"].value == 0


def test_row_without_figure_is_kept_as_missed():
    found = rows()["pin_edges"]
    assert found.value is None and found.missed
    assert "not printed" in crossings.cell(found)


def test_row_judged_at_another_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows("row follower_gain, met on the schematic: 0.95 (at least 0.9) at tt",
                             "hot_low")


def test_garbled_value_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_rows("row follower_gain, met on the schematic: nan0x (at least 0.9) at hot_low",
                             "hot_low")


def test_table_marks_misses_and_gaps():
    found = rows()
    results = {("follower", "follower_pole"): {"hot_low": found["follower_pole"]},
               ("follower", "follower_gain"): {"hot_low": found["follower_gain"],
                                               "cold_high": None}}
    table = crossings.table_rst(results, [("follower", "follower_gain"),
                                          ("follower", "follower_pole")])
    assert "9.234 (missed)" in table
    assert "0.9167" in table and "0.9167 (missed)" not in table
    assert table.count("no figure") == 3 + 3
    assert "at least 16 MHz" in table


def test_rows_follow_includes():
    owners = crossings.included_rows("crossings/muniir.toml")
    assert owners["follower_headroom"] == "follower"
    assert owners["clock_edges"] == "clockgen"
    assert owners["f3db"] == "tones"


def test_row_of_a_drawn_cell_is_read():
    # kind analog prints no netlist after the verdict
    text = ("row f3db, met: 1.04085 MHz (at least 0.9, at most 1.1) at cold_high\n"
            "row f3db_low, missed: 0.459 MHz (at least 0.9, at most 1.1) at cold_high\n")
    found = crossings.parse_rows(text, "cold_high")
    assert found["f3db"] == crossings.Row(1.04085, "MHz", "at least 0.9, at most 1.1", False)
    assert found["f3db_low"].missed and found["f3db_low"].value == pytest.approx(0.459)
