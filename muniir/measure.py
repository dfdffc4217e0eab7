"""Figures from the whole-circuit benches: held ADC samples, tone fits, THD, settling."""

import numpy as np


class MeasureError(Exception):
    """A bench output that cannot give a figure."""


def read_table(path, columns):
    """Read an ngspice wrdata file (single scale, vector names) into named arrays."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasureError(f"{path} is empty")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks columns {missing}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 10:
        raise MeasureError(f"{path} has {len(data)} rows of unequal or too few columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name: data[:, header.index(name)] for name in columns}
    if np.any(np.diff(table[columns[0]]) <= 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return table


def falling_edges(time, clock):
    """Times where a clock crosses the middle of its swing downward."""
    middle = 0.5 * (np.max(clock) + np.min(clock))
    if np.max(clock) - np.min(clock) < 0.1:
        raise MeasureError("the sampling clock does not swing")
    above = clock > middle
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - middle) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_samples(time, track, held, settle=5e-9):
    """ADC samples: the value held on the sampling capacitor after each end of track.

    Each sample is read a little after the switch opens, where the held value is flat,
    and carries the time of the opening edge.
    """
    edges = falling_edges(time, track)
    edges = edges[edges + settle < time[-1]]
    if len(edges) < 4:
        raise MeasureError(f"only {len(edges)} sampling edges in the record")
    return edges, np.interp(edges + settle, time, held)


def fit_tones(time, signal, freqs):
    """Least-squares fit of a DC term and one sine per frequency.

    Returns (amplitude, phase) arrays with signal ~ amplitude sin(2 pi f t + phase).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if len(time) != len(signal) or len(time) < 2 * len(freqs) + 2:
        raise MeasureError("too few samples for the tones asked")
    columns = [np.ones_like(time)]
    for f in freqs:
        columns += [np.sin(2 * np.pi * f * time), np.cos(2 * np.pi * f * time)]
    basis = np.column_stack(columns)
    coeffs, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("the tones cannot be told apart in this record")
    sine, cosine = coeffs[1::2], coeffs[2::2]
    return np.hypot(sine, cosine), np.arctan2(cosine, sine)


def minus_3db_frequency(freqs, gains_db):
    """First frequency where the gain falls 3 dB below that of the lowest tone.

    Linear interpolation of dB against frequency between the two tones around it.
    """
    freqs = np.asarray(freqs, dtype=float)
    gains = np.asarray(gains_db, dtype=float) - gains_db[0]
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("tone frequencies must rise")
    for i in range(1, len(freqs)):
        if gains[i] <= -3.0:
            step = (gains[i - 1] + 3.0) / (gains[i - 1] - gains[i])
            return freqs[i - 1] + step * (freqs[i] - freqs[i - 1])
    raise MeasureError("the gain never falls 3 dB within the tones")


def uniform_fit_amplitude(time, signal, freq, window, step=0.1e-9):
    """Amplitude of one tone in a record with uneven time steps, fitted over a window.

    The record is first put on an even grid, so that the dense steps around each
    switching edge do not outweigh the rest of the window in the fit.
    """
    time = np.asarray(time, dtype=float)
    if time[0] > window[0] + step or time[-1] < window[1] - step:
        raise MeasureError(f"the record ({time[0]:.4g} to {time[-1]:.4g} s) does not cover "
                           f"the window {window[0]:.4g} to {window[1]:.4g} s")
    grid = np.arange(window[0], window[1], step)
    amplitudes, _ = fit_tones(grid, np.interp(grid, time, signal), [freq])
    return amplitudes[0]


def thd_dbc(time, signal, fundamental, harmonics=5):
    """Total harmonic distortion from a joint fit of the fundamental and its harmonics."""
    amplitudes, _ = fit_tones(time, signal, fundamental * np.arange(1, harmonics + 1))
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 10 * np.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


def settle_error_pct(time, values, check_time, final_window):
    """Worst error, in percent of the settled value, of the samples from check_time on.

    The settled value is the mean of the samples in the last final_window seconds.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    final = values[time >= time[-1] - final_window]
    after = values[time >= check_time]
    if len(final) < 4 or len(after) < 1:
        raise MeasureError("the record does not reach past the check time")
    settled = np.mean(final)
    if abs(settled) < 1e-6:
        raise MeasureError("the settled value is zero")
    return 100 * np.max(np.abs(after - settled)) / abs(settled)
