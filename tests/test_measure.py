import os

import numpy as np
import pytest

from muniir import measure, post
from muniir.measure import MeasureError

import known_signals
from known_signals import track_and_hold, write_record

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_tone_fit_gives_amplitude_and_phase():
    t = np.arange(128) / 32e6
    x = 0.3 * np.sin(2 * np.pi * 1e6 * t + 0.7) + 0.05 * np.sin(2 * np.pi * 2e6 * t) + 0.1
    amplitude, phase = measure.fit_tones(t, x, [1e6, 2e6])
    assert amplitude[0] == pytest.approx(0.3, rel=1e-9)
    assert phase[0] == pytest.approx(0.7, abs=1e-9)
    assert amplitude[1] == pytest.approx(0.05, rel=1e-9)


def test_tone_fit_sees_an_inverted_tone():
    t = np.arange(128) / 32e6
    _, phase = measure.fit_tones(t, -np.sin(2 * np.pi * 1e6 * t), [1e6])
    assert abs(phase[0]) == pytest.approx(np.pi, abs=1e-9)


def test_thd_of_set_harmonics():
    t = np.arange(128) / 32e6
    x = (np.sin(2 * np.pi * 0.5e6 * t) + 0.01 * np.sin(2 * np.pi * 1e6 * t + 1.0)
         + 0.003 * np.sin(2 * np.pi * 1.5e6 * t + 2.0))
    assert measure.thd_dbc(t, x, 0.5e6) == pytest.approx(10 * np.log10(1e-4 + 9e-6), abs=1e-6)


def test_minus_3db_on_a_piecewise_linear_curve():
    assert measure.minus_3db_frequency([1, 2, 3, 4, 5], [-6, -7, -8, -10, -12]) == pytest.approx(3.5)


def test_minus_3db_of_a_first_order_lowpass():
    f = np.array([0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 5.0]) * 1e6
    gains = -10 * np.log10(1 + (f / 1.0e6) ** 2) - 6
    # 3 dB below the 250 kHz tone, which is itself 0.26 dB down
    expected = 1.0e6 * np.sqrt(1.0625 * 10 ** 0.3 - 1)
    assert measure.minus_3db_frequency(f, gains) == pytest.approx(expected, rel=0.005)


def test_minus_3db_missing_fails():
    with pytest.raises(MeasureError):
        measure.minus_3db_frequency([1, 2, 3], [0, -1, -2])


@pytest.mark.parametrize("errors", [(0.005, -0.02), (-0.02, 0.005)])
def test_settle_error_picks_the_worst_in_either_order(errors):
    t = np.arange(20) * 1e-7
    v = np.full(20, 0.1)
    v[10], v[11] = 0.1 * (1 + errors[0]), 0.1 * (1 + errors[1])
    assert measure.settle_error_pct(t, v, t[10], 5e-7) == pytest.approx(2.0, rel=1e-9)


def test_held_samples_take_the_falling_edge():
    time, track, held = track_and_hold(lambda t: t * 1e6)
    edges, values = measure.held_samples(time, track, held)
    assert np.allclose(edges[:3], [15.625e-9, 46.875e-9, 78.125e-9], atol=0.2e-9)
    assert np.allclose(values, edges * 1e6, atol=1e-3)


def test_tones_post_on_a_known_filter(tmp_path):
    response = known_signals.first_order_tones
    loss = known_signals.LOSS
    write_record(tmp_path, "tones.dat", lambda t: 1.2 + response(t) / 2, lambda t: 1.2 - response(t) / 2)
    figures = post.tones(str(tmp_path))
    assert figures["gain_250k_db"] == pytest.approx(20 * np.log10(loss / np.sqrt(1 + 0.0625)), abs=1e-3)
    assert figures["f3db_mhz"] == pytest.approx(np.sqrt(1.0625 * 10 ** 0.3 - 1), rel=0.005)
    assert figures["rejection_db"] == pytest.approx(10 * np.log10(26 / 1.0625), abs=1e-3)


def test_wide_tones_post_on_a_known_filter(tmp_path):
    def response(t):
        return known_signals.first_order_tones(t, post.TONE_FREQS_WIDE, 2 * known_signals.FC)

    write_record(tmp_path, "tones_wide.dat", lambda t: 1.2 + response(t) / 2, lambda t: 1.2 - response(t) / 2)
    figures = post.tones_wide(str(tmp_path))
    loss = known_signals.LOSS
    assert figures["gain_500k_db"] == pytest.approx(20 * np.log10(loss / np.sqrt(1.0625)), abs=1e-3)
    assert figures["f3db_mhz"] == pytest.approx(2 * np.sqrt(1.0625 * 10 ** 0.3 - 1), rel=0.005)
    assert figures["rejection_db"] == pytest.approx(10 * np.log10(26 / 1.0625), abs=1e-3)


def test_wide_tones_post_reads_its_own_record(tmp_path):
    write_record(tmp_path, "tones.dat", lambda t: 1.2 + 0 * t, lambda t: 1.2 + 0 * t)
    assert post.main(["post", "tones_wide", str(tmp_path)]) == 1


def wide_wake_wave(t, settle_pct, harmonic):
    """100 mV with a set error until just after the check, then the tone with one harmonic."""
    check = post.WIDE_EN + post.WAKE_CHECK
    dc = np.where(t < check + 40e-9, 0.1 * (1 + settle_pct / 100), 0.1)
    start = post.WIDE_DC_END
    tone = 0.05 * np.sin(2 * np.pi * 1e6 * (t - start)) + harmonic * np.sin(2 * np.pi * 3e6 * (t - start))
    return np.where(t < start, dc, tone)


@pytest.mark.parametrize("settle_pct, harmonic, thd", [(0.5, 0.0005, -40.0), (0.05, 0.005, -20.0)])
def test_wide_wake_post_reads_settling_and_distortion(tmp_path, settle_pct, harmonic, thd):
    def wave(t):
        return wide_wake_wave(t, settle_pct, harmonic)

    pins = (lambda t: 0.6 + wave(t), lambda t: 0.6 - wave(t))
    write_record(tmp_path, "wake_wide.dat", lambda t: 1.2 + wave(t) / 2, lambda t: 1.2 - wave(t) / 2, pins)
    figures = post.wake_wide(str(tmp_path))
    assert figures["settle_err_pct"] == pytest.approx(settle_pct, rel=1e-3)
    assert figures["thd_dbc"] == pytest.approx(thd, abs=1e-3)
    assert figures["thd_in_mvpp"] == pytest.approx(200.0, rel=1e-3)


def test_wide_wake_record_without_pins_fails(tmp_path):
    write_record(tmp_path, "wake_wide.dat", lambda t: 1.2 + 0.01 * t, lambda t: 1.2 + 0 * t)
    assert post.main(["post", "wake_wide", str(tmp_path)]) == 1


def test_thd_post_on_set_harmonics(tmp_path):
    def wave(t):
        return 0.05 * np.sin(2 * np.pi * 0.5e6 * t) + 0.0005 * np.sin(2 * np.pi * 1.5e6 * t)

    pins = (lambda t: 0.6 + wave(t), lambda t: 0.6 - wave(t))
    write_record(tmp_path, "thd.dat", lambda t: 1.2 + wave(t) / 2, lambda t: 1.2 - wave(t) / 2, pins)
    assert post.thd(str(tmp_path))["thd_dbc"] == pytest.approx(-40.0, abs=1e-3)


def test_thd_pin_amplitude_is_differential_peak_to_peak(tmp_path):
    def wave(t):
        return 0.08 * np.sin(2 * np.pi * 0.5e6 * t + 0.3)

    # sampling glitches at 160 MHz on both pins, which the fit must not count
    def glitch(t):
        return 0.05 * (np.mod(t, 6.25e-9) < 0.5e-9)

    pins = (lambda t: 0.6 + wave(t) + glitch(t), lambda t: 0.6 - wave(t) + glitch(t))
    write_record(tmp_path, "thd.dat", lambda t: 1.2 + wave(t) / 4, lambda t: 1.2 - wave(t) / 4, pins)
    figures = post.thd(str(tmp_path))
    assert figures["thd_in_mvpp"] == pytest.approx(320.0, rel=1e-3)
    assert figures["thd_gain_db"] == pytest.approx(20 * np.log10(0.04 / post.THD_EMF), abs=1e-3)


def test_pin_fit_on_uneven_steps():
    # dense steps around each switching edge, sparse between them
    coarse = np.arange(0, 5e-6, 1e-9)
    dense = (np.arange(0, 5e-6, 6.25e-9)[:, None] + np.arange(1, 50)[None, :] * 2e-12).ravel()
    time = np.unique(np.concatenate([coarse, dense]))
    signal = 0.15 * np.sin(2 * np.pi * 0.5e6 * time) + 0.1 * np.isin(time, dense)
    amplitude = measure.uniform_fit_amplitude(time, signal, 0.5e6, (2.6e-6, 4.6e-6))
    assert amplitude == pytest.approx(0.15, rel=2e-3)


def test_pin_fit_outside_the_record_fails():
    time = np.linspace(2.6e-6, 4.0e-6, 2000)
    with pytest.raises(MeasureError):
        measure.uniform_fit_amplitude(time, np.sin(2 * np.pi * 0.5e6 * time), 0.5e6, (2.6e-6, 4.6e-6))


def test_thd_record_without_pins_fails(tmp_path):
    write_record(tmp_path, "thd.dat", lambda t: 1.2 + 0 * t, lambda t: 1.2 + 0 * t)
    assert post.main(["post", "thd", str(tmp_path)]) == 1


def test_garbled_thd_record_fails():
    assert post.main(["post", "thd", os.path.join(CASES, "garbled_thd")]) == 1


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        measure.read_table(os.path.join(CASES, "garbled_tones.dat"), ["time", "v(track)"])


def test_missing_record_fails(tmp_path):
    assert post.main(["post", "tones", str(tmp_path)]) == 1
    with pytest.raises(MeasureError):
        measure.read_table(str(tmp_path / "none.dat"), ["time"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(track)\n" + "".join(f"{i} 0\n" for i in range(20)))
    with pytest.raises(MeasureError):
        measure.read_table(str(path), ["time", "v(holdp)"])
