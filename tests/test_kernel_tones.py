import os

import numpy as np
import pytest

from muniir import kernel_tones, post
from muniir.measure import MeasureError

import known_signals

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_rotating_capacitance_of_a_small_netlist():
    per_node = kernel_tones.rotating_capacitance(os.path.join(CASES, "kernel_wiring.spice"))
    expected = {"ra0": 12.5, "rb0": 15.0, "ra2": 2.5, "ra3": 1.0, "rb4": 20.0}
    for node in kernel_tones.ROTATING:
        assert per_node[node] * 1e15 == pytest.approx(expected.get(node, 0.0), abs=1e-9)
    assert sum(per_node.values()) * 1e15 == pytest.approx(51.0, abs=1e-9)


def test_spice_numbers():
    assert kernel_tones.spice_number("2.5fF") == pytest.approx(2.5e-15)
    assert kernel_tones.spice_number("3meg") == pytest.approx(3e6)
    assert kernel_tones.spice_number("3m") == pytest.approx(3e-3)
    assert kernel_tones.spice_number("sky130_fd_pr__cap_mim_m3_1") is None


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        kernel_tones.rotating_capacitance(str(tmp_path / "none.spice"))


def test_netlist_without_a_rotating_node_fails(tmp_path):
    text = open(os.path.join(CASES, "kernel_wiring.spice")).read().replace("rb4", "n17").replace("RB4", "n17")
    path = tmp_path / "kernel.spice"
    path.write_text(text)
    with pytest.raises(MeasureError, match="rb4"):
        kernel_tones.rotating_capacitance(str(path))


def test_unread_capacitor_value_fails(tmp_path):
    text = open(os.path.join(CASES, "kernel_wiring.spice")).read().replace("10f", "{cwire}")
    path = tmp_path / "kernel.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        kernel_tones.rotating_capacitance(str(path))


def test_unknown_corner_fails():
    with pytest.raises(MeasureError):
        kernel_tones.corner_timing("nocorner")
    assert kernel_tones.corner_timing("slow").gap_min_ns > kernel_tones.corner_timing("fast").gap_min_ns


def test_samples_fall_in_the_p4_slot():
    times = kernel_tones.sample_times()
    assert len(times) == 96
    assert np.allclose(np.diff(times), 31.25e-9, rtol=0, atol=1e-13)
    into_journey = np.mod(times - kernel_tones.FIRST_EDGE, 31.25e-9)
    assert np.allclose(into_journey, 4 * 6.25e-9 + 4.025e-9, rtol=0, atol=1e-13)


def write_kernel_record(path, response, other=1.0, window=kernel_tones.WINDOW):
    """ch3p - ch3n follows the response only around the sampling instants."""
    time = np.arange(window[0] - 0.1e-6, window[1] + 0.05e-6, 0.25e-9)
    offset = np.mod(time - kernel_tones.FIRST_EDGE, 31.25e-9) - (4 * 6.25e-9 + 4.025e-9)
    diff = np.where(np.abs(offset) < 1e-9, response(time), other)
    with open(path, "w") as handle:
        handle.write("time v(ch3p) v(ch3n)\n")
        for t, d in zip(time, diff):
            handle.write(f"{t:.12e} {0.6 + d / 2:.12e} {0.6 - d / 2:.12e}\n")


def test_kernel_figures_on_a_known_filter(tmp_path):
    response = known_signals.first_order_tones
    loss = known_signals.LOSS
    path = tmp_path / kernel_tones.RECORD
    write_kernel_record(path, response)
    figures = kernel_tones.figures_from_record(str(path))
    assert figures["gain_250k_db"] == pytest.approx(20 * np.log10(loss / np.sqrt(1.0625)), abs=1e-3)
    assert figures["f3db_mhz"] == pytest.approx(np.sqrt(1.0625 * 10 ** 0.3 - 1), rel=0.005)


def test_wide_kernel_figures_on_a_known_filter(tmp_path):
    mode = kernel_tones.WIDE

    def response(t):
        return known_signals.first_order_tones(t, mode.freqs, 2 * known_signals.FC)

    path = tmp_path / mode.record
    write_kernel_record(path, response, window=mode.window)
    figures = kernel_tones.figures_from_record(str(path), mode)
    assert figures["gain_500k_db"] == pytest.approx(20 * np.log10(known_signals.LOSS / np.sqrt(1.0625)), abs=1e-3)
    assert figures["f3db_mhz"] == pytest.approx(2 * np.sqrt(1.0625 * 10 ** 0.3 - 1), rel=0.005)
    assert figures["rejection_db"] == pytest.approx(10 * np.log10(26 / 1.0625), abs=1e-3)


def test_wide_deck_parks_the_switched_parts():
    timing = kernel_tones.corner_timing("tt")
    narrow = kernel_tones.deck("h.spice", "k.spice", timing, 1.8, kernel_tones.NARROW)
    wide = kernel_tones.deck("h.spice", "k.spice", timing, 1.8, kernel_tones.WIDE)
    assert "Vmode mode 0 {vdd}" in narrow and "Vmode_b mode_b 0 0" in narrow
    assert "Vmode mode 0 0" in wide and "Vmode_b mode_b 0 {vdd}" in wide
    assert "6.2832e6*10*time" in wide and "6.2832e6*0.25*time" in narrow


def test_garbled_kernel_record_fails():
    with pytest.raises(MeasureError):
        kernel_tones.figures_from_record(os.path.join(CASES, "garbled_kernel_tones.dat"))


def test_short_kernel_record_fails(tmp_path):
    path = tmp_path / kernel_tones.RECORD
    path.write_text("time v(ch3p) v(ch3n)\n" + "".join(f"{i * 1e-8} 0.6 0.6\n" for i in range(50)))
    with pytest.raises(MeasureError):
        kernel_tones.figures_from_record(str(path))


def test_bench_without_its_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert kernel_tones.main() == 1
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert kernel_tones.main() == 1
