import os

import pytest

from muniir.mismatch import MismatchError, corner_offsets, main, sample_offset, statistics


def write_samples(root, corner, values):
    for number, value in enumerate(values):
        folder = os.path.join(root, corner, "spec", "offset", f"{corner}_sample_{number}")
        os.makedirs(folder)
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(f"offset: run\nvoff = {value / 1e3}\noffset_mv = {value}\nTotal analysis time (seconds) = 1\n")


def test_known_statistics():
    mean, sigma, low, high = statistics([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(2 ** 0.5)
    assert low == pytest.approx(2.0 - 3 * 2 ** 0.5)
    assert high == pytest.approx(2.0 + 3 * 2 ** 0.5)


def test_sign_kept():
    mean, _, low, high = statistics([-5.0, -3.0, -4.0])
    assert mean == pytest.approx(-4.0)
    assert high < 0 and low < high


def test_samples_read_in_order(tmp_path):
    write_samples(tmp_path, "slow", [0.5, -1.5, 2.0])
    assert corner_offsets(tmp_path / "slow") == [0.5, -1.5, 2.0]


def test_main_prints_each_corner(tmp_path, capsys):
    write_samples(tmp_path, "fast", [1.0, 3.0])
    write_samples(tmp_path, "slow", [-1.0, -3.0])
    assert main(["mismatch", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:3] == ["fast", "2", "2.000"]
    assert lines[2].split()[:3] == ["slow", "2", "-2.000"]


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, "slow", [1.0, 2.0])
    log = tmp_path / "slow" / "spec" / "offset" / "slow_sample_1" / "run.log"
    log.write_text("offset: run\nError: simulation aborted\n")
    with pytest.raises(MismatchError):
        corner_offsets(tmp_path / "slow")


def test_garbled_figure_fails():
    with pytest.raises(MismatchError):
        sample_offset("offset_mv = 1.2.3\n", "sample")
    with pytest.raises(MismatchError):
        sample_offset("offset_mv = nan\n", "sample")


def test_missing_log_fails(tmp_path):
    write_samples(tmp_path, "fast", [1.0, 2.0])
    os.remove(tmp_path / "fast" / "spec" / "offset" / "fast_sample_0" / "run.log")
    with pytest.raises(MismatchError):
        corner_offsets(tmp_path / "fast")


def test_empty_folder_fails(tmp_path):
    assert main(["mismatch", str(tmp_path)]) == 1
