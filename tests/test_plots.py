import importlib.util
import os
import struct

import numpy as np
import pytest

from muniir import post
from muniir.measure import MeasureError

import known_signals

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")

_spec = importlib.util.spec_from_file_location("plots", os.path.join(HERE, "..", "doc", "plots.py"))
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

# distinct flat scale factors, so a swapped corner shows as 6 dB
SCALES = {"tt": 1.0, "slow": 0.5, "fast": 2.0}
READY_US = 2.5


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def write_csv(path, header, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def write_model(run):
    freqs = np.logspace(5, 6.7, 12)
    for corner in plots.CORNERS:
        rows = [(f, -7 - (f / 1e6) ** 2, 8 + f / 1e7, 5, 4, 3, 2) for f in freqs]
        write_csv(os.path.join(run, "model", corner, "model_curves.csv"), plots.MODEL_COLUMNS, rows)
        rows = [(2 * f, -7 - (f / 1e6) ** 2, 8 + f / 1e7, 5, 4, 3, 2) for f in freqs]
        write_csv(os.path.join(run, "model", corner, "model_curves_wide.csv"), plots.MODEL_COLUMNS, rows)
    ratios = np.linspace(0.5, 3.5, 13)
    write_csv(os.path.join(run, "sweep", "tt", "sweep.csv"), plots.SWEEP_COLUMNS[:2],
              [(x, 4 + (x - 1.7) ** 2) for x in ratios])
    write_csv(os.path.join(run, "model", "tt", "sweep_design.csv"),
              (plots.SWEEP_COLUMNS[0], plots.SWEEP_COLUMNS[2]), [(x, 7 + (x - 2.0) ** 2) for x in ratios])
    with open(os.path.join(run, "model", "tt", "command.log"), "w") as handle:
        handle.write("nf_db = 7.7\nzeq_over_rs = 1.85\nf3db_mhz = 0.97\n")


def write_wide(folder, corner, scale=None):
    """A tones_wide record of the known first-order filter at 2 MHz, scaled by corner."""
    scale = SCALES[corner] if scale is None else scale

    def response(t):
        return scale * known_signals.first_order_tones(t, post.TONE_FREQS_WIDE, 2 * known_signals.FC)

    path = folder / corner
    path.mkdir(parents=True)
    known_signals.write_record(path, "tones_wide.dat", lambda t: 1.2 + response(t) / 2,
                               lambda t: 1.2 - response(t) / 2)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    root = tmp_path_factory.mktemp("spec")
    response = known_signals.first_order_tones
    for corner, scale in SCALES.items():
        folder = root / "tones" / corner
        folder.mkdir(parents=True)
        known_signals.write_record(folder, "tones.dat", lambda t: 1.2 + scale * response(t) / 2,
                                   lambda t: 1.2 - scale * response(t) / 2)
    write_wide(root / "tones_wide", "tt")
    wake = root / "wake" / "tt"
    wake.mkdir(parents=True)
    step = (lambda t: 1.2 + 0.02 * (t > 1e-6), lambda t: 1.2 - 0.02 * (t > 1e-6))
    known_signals.write_record(wake, "wake.dat", *step)
    (wake / "run.log").write_text(f"standby_ua = 0.1\nready_us = {READY_US}\nvcm_err_mv = 1.7\n")
    return root


def test_design_point_of_the_kernel():
    assert plots.design_zeq_over_rs(2.151e-12) == pytest.approx(1.1623, rel=1e-3)
    assert plots.design_zeq_over_rs(1e-12) == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_sweep_minimum_in_either_order(reverse):
    ratios = np.array([1.2, 1.7, 2.2, 2.7])
    nf_db = np.array([5.0, 4.1, 4.3, 4.9])
    if reverse:
        ratios, nf_db = ratios[::-1], nf_db[::-1]
    assert plots.sweep_minimum(ratios, nf_db) == (pytest.approx(1.7), pytest.approx(4.1))


def test_gains_of_each_corner(run):
    gains = plots.tone_gains(str(run))
    first = 20 * np.log10(known_signals.LOSS / np.sqrt(1.0625))
    for corner, scale in SCALES.items():
        assert gains[corner][0] == pytest.approx(first + 20 * np.log10(scale), abs=1e-3)
        assert gains[corner][-1] < gains[corner][0] - 10
    assert len(gains["tt"]) == len(post.TONE_FREQS)


def test_curves_are_read(tmp_path):
    path = tmp_path / "sweep.csv"
    write_csv(str(path), plots.SWEEP_COLUMNS, [(1.0, 5.0, 7.5), (2.0, 4.0, 7.0)])
    table = plots.read_curves(str(path), plots.SWEEP_COLUMNS)
    assert list(table["nf_ref_db"]) == [5.0, 4.0]
    assert list(table["nf_design_db"]) == [7.5, 7.0]


def test_garbled_curves_fail():
    with pytest.raises(MeasureError):
        plots.read_curves(os.path.join(CASES, "garbled_model_curves.csv"), plots.MODEL_COLUMNS)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    write_csv(str(path), ("zeq_over_rs", "nf_ref_db"), [(1.0, 5.0), (2.0, 4.0)])
    with pytest.raises(MeasureError):
        plots.read_curves(str(path), plots.SWEEP_COLUMNS)


def test_falling_or_short_curves_fail(tmp_path):
    path = tmp_path / "sweep.csv"
    write_csv(str(path), plots.SWEEP_COLUMNS, [(2.0, 5.0, 7.5), (1.0, 4.0, 7.0)])
    with pytest.raises(MeasureError):
        plots.read_curves(str(path), plots.SWEEP_COLUMNS)
    write_csv(str(path), plots.SWEEP_COLUMNS, [(1.0, 5.0, 7.5)])
    with pytest.raises(MeasureError):
        plots.read_curves(str(path), plots.SWEEP_COLUMNS)


def test_missing_curves_fail(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_curves(str(tmp_path / "none.csv"), plots.SWEEP_COLUMNS)


def test_design_point_is_read_from_the_model_bench():
    assert plots.design_point("nf_db = 7.7\nzeq_over_rs = 1.8543\n", "log") == pytest.approx(1.8543)


@pytest.mark.parametrize("text", ["nf_db = 7.7\n", "zeq_over_rs = 1.8\nzeq_over_rs = 1.9\n",
                                  "zeq_over_rs = nan\n", "zeq_over_rs = -1\n", "zeq_over_rs = x\n"])
def test_design_point_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        plots.design_point(text, "log")


def test_sweep_without_the_model_benchs_figures_fails(tmp_path):
    run = str(tmp_path)
    write_model(run)
    os.remove(os.path.join(run, "model", "tt", "command.log"))
    with pytest.raises(MeasureError):
        plots.sweep_curves(run)


def test_ready_time_is_read():
    assert plots.ready_us("ready_s = 1\nready_us = 2.51381\n", "log") == pytest.approx(2.51381)


@pytest.mark.parametrize("text", ["standby_ua = 0.1\n", "ready_us = 2.5\nready_us = 2.6\n",
                                  "ready_us = none\n", "ready_us = -1\n"])
def test_ready_time_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        plots.ready_us(text, "log")


def test_plots_without_the_model(run, tmp_path):
    out = tmp_path / "out"
    assert plots.main(["plots.py", str(run), "--out", str(out), "--no-model"]) == 0
    assert sorted(os.listdir(out)) == ["gain.png", "gain_wide.png", "wake.png"]
    for name in os.listdir(out):
        assert png_size(out / name) == (640, 400)
        assert os.path.getsize(out / name) < 60e3


def test_missing_model_fails_and_writes_nothing(run, tmp_path):
    out = tmp_path / "out"
    assert plots.main(["plots.py", str(run), "--out", str(out)]) == 1
    assert not out.exists()


def test_every_plot_with_the_model(run, tmp_path):
    full = tmp_path / "spec"
    full.mkdir()
    for bench in ("tones", "tones_wide", "wake"):
        (full / bench).symlink_to(run / bench)
    write_model(str(full))
    out = tmp_path / "out"
    assert plots.main(["plots.py", str(full), "--out", str(out)]) == 0
    assert sorted(os.listdir(out)) == ["gain.png", "gain_wide.png", "noise_figure.png",
                                       "noise_figure_wide.png", "sweep.png", "wake.png"]


def test_wide_gains_from_further_runs(run, tmp_path):
    corners = tmp_path / "corners"
    for corner in ("slow", "fast"):
        write_wide(corners / "tones_wide", corner)
    # a second tt record, 6 dB down, which the first run's must win over
    write_wide(corners / "tones_wide", "tt", scale=0.5)
    gains = plots.tone_gains_wide([str(run), str(corners)])
    assert sorted(gains) == ["fast", "slow", "tt"]
    assert gains["slow"][0] - gains["tt"][0] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert gains["fast"][0] - gains["tt"][0] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
    only_tt = plots.tone_gains_wide([str(run)])
    assert sorted(only_tt) == ["tt"]


def test_wide_gains_without_tt_fail(tmp_path):
    write_wide(tmp_path / "tones_wide", "slow")
    with pytest.raises(MeasureError):
        plots.tone_gains_wide([str(tmp_path)])


def test_wake_without_ready_fails(run, tmp_path):
    broken = tmp_path / "spec"
    (broken / "wake" / "tt").mkdir(parents=True)
    (broken / "tones").symlink_to(run / "tones")
    (broken / "wake" / "tt" / "wake.dat").symlink_to(run / "wake" / "tt" / "wake.dat")
    (broken / "wake" / "tt" / "run.log").write_text("standby_ua = 0.1\n")
    assert plots.main(["plots.py", str(broken), "--out", str(tmp_path / "out"), "--no-model"]) == 1


def test_sweeps_on_different_grids_fail(tmp_path):
    run = str(tmp_path)
    write_csv(os.path.join(run, "sweep", "tt", "sweep.csv"), plots.SWEEP_COLUMNS[:2], [(1.0, 5), (2.0, 5)])
    write_csv(os.path.join(run, "model", "tt", "sweep_design.csv"),
              (plots.SWEEP_COLUMNS[0], plots.SWEEP_COLUMNS[2]), [(1.0, 7), (2.2, 7)])
    with pytest.raises(MeasureError):
        plots.sweep_curves(run)
