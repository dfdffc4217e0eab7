import os

import pytest

from muniir import cputime

LOG = "Total elapsed time (seconds) = 901.5\nTotal analysis time (seconds) = 874.25\n"


def write(root, parts, text):
    folder = os.path.join(root, *parts)
    os.makedirs(folder)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(text)


def test_analysis_time_is_read():
    assert cputime.analysis_seconds(LOG) == pytest.approx(874.25)


def test_log_without_rusage_is_counted_as_unread(tmp_path):
    write(tmp_path, ["muniir", "spec", "tones", "tt"], "no statistics here\n")
    assert cputime.collect(str(tmp_path))[("muniir", "tones", "tt")] == [0.0, 0, 1]


def test_samples_add_up(tmp_path):
    write(tmp_path, ["muniir", "spec", "offset", "tt_sample_1"], LOG)
    write(tmp_path, ["muniir", "spec", "offset", "tt_sample_2"], LOG.replace("874.25", "100"))
    seconds, count, unread = cputime.collect(str(tmp_path))[("muniir", "offset", "tt")]
    assert (seconds, count, unread) == (pytest.approx(974.25), 2, 0)


def test_empty_folder_fails(tmp_path):
    assert cputime.main(["cputime", str(tmp_path)]) == 1


def test_fault_runs_count_apart(tmp_path):
    write(tmp_path, ["muniir", "spec", "tones", "tt"], LOG)
    write(tmp_path, ["muniir", "faults", "straight_cross_swap", "run", "spec", "tones", "tt"],
          LOG.replace("874.25", "60"))
    table = cputime.collect(str(tmp_path))
    assert table[("muniir", "tones", "tt")] == [pytest.approx(874.25), 1, 0]
    assert table[("muniir fault straight_cross_swap", "tones", "tt")] == [pytest.approx(60.0), 1, 0]

