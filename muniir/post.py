"""Post scripts of the whole-circuit benches: read what the deck wrote, print figures.

Run as `python3 -m muniir.post BENCH [FOLDER]`; the folder defaults to $SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from muniir.measure import (MeasureError, fit_tones, held_samples, minus_3db_frequency,
                            read_table, settle_error_pct, thd_dbc, uniform_fit_amplitude)

# tones bench: differential source EMF of 10 mVpp per tone
TONE_FREQS = np.array([0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 5.0]) * 1e6
TONE_EMF = 0.005
# 4 us of whole periods of every tone on the 250 kHz grid, from 55 ns after ready.
# The 5 MHz gain still reads 0.02 dB above the one from 0.5 us later, and every
# other gain within 0.005 dB of it.
WINDOW = (1.85e-6, 5.85e-6)

THD_FREQ = 0.5e6
# differential EMF amplitude of benches/thd.sp
THD_EMF = 0.35
# One whole period of 500 kHz, 2.2 us after precharge ends. At slow the third
# harmonic is still settling before then (0.26 dB worse from 2.35 us).
THD_WINDOW = (2.5e-6, 4.5e-6)

WAKE_EN = 0.5e-6
WAKE_CHECK = 3.0e-6
WAKE_FINAL = 0.5e-6
# en falls again here, so the settling record ends
WAKE_END = 4.2e-6


def differential_samples(folder, name):
    table = read_table(os.path.join(folder, name), ["time", "v(track)", "v(holdp)", "v(holdn)"])
    times, held_p = held_samples(table["time"], table["v(track)"], table["v(holdp)"])
    _, held_n = held_samples(table["time"], table["v(track)"], table["v(holdn)"])
    return times, held_p - held_n


def in_window(times, values, window):
    keep = (times >= window[0]) & (times < window[1])
    return times[keep], values[keep]


def tone_figures(times, diff):
    """-3 dB frequency, rejection and gain of each tone from held differential samples."""
    amplitudes, _ = fit_tones(times, diff, TONE_FREQS)
    gains = 20 * np.log10(amplitudes / TONE_EMF)
    figures = {"f3db_mhz": minus_3db_frequency(TONE_FREQS, gains) / 1e6,
               "rejection_db": gains[0] - gains[-1]}
    for f, gain in zip(TONE_FREQS, gains):
        figures[f"gain_{int(f / 1e3)}k_db"] = gain
    return figures


def tones(folder):
    return tone_figures(*in_window(*differential_samples(folder, "tones.dat"), WINDOW))


def thd(folder):
    """Distortion of the held samples, and the differential tone on the macro's pins."""
    times, diff = in_window(*differential_samples(folder, "thd.dat"), THD_WINDOW)
    amplitudes, _ = fit_tones(times, diff, [THD_FREQ])
    pins = read_table(os.path.join(folder, "thd.dat"), ["time", "v(vinp)", "v(vinn)"])
    pin_amplitude = uniform_fit_amplitude(pins["time"], pins["v(vinp)"] - pins["v(vinn)"],
                                          THD_FREQ, THD_WINDOW)
    return {"thd_dbc": thd_dbc(times, diff, THD_FREQ),
            "thd_in_mvpp": 2e3 * pin_amplitude,
            "thd_gain_db": 20 * np.log10(amplitudes[0] / THD_EMF)}


def wake(folder):
    times, diff = in_window(*differential_samples(folder, "wake.dat"), (0.0, WAKE_END))
    return {"settle_err_pct": settle_error_pct(times, diff, WAKE_EN + WAKE_CHECK, WAKE_FINAL)}


BENCHES = {"tones": tones, "thd": thd, "wake": wake}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m muniir.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
