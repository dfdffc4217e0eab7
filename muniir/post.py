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
# 3 us from 55 ns after ready. The fit takes each tone by least squares, so the
# window need not hold whole periods of the 250 kHz grid: on the records of
# CI-4f7c9b1 at tt, slow and fast, every gain of this window is within 0.012 dB,
# the rejection within 0.017 dB and the -3 dB frequency within 1 kHz of those of
# 4 us (1.85 to 5.85 us), for a quarter less of the deck.
WINDOW = (1.85e-6, 4.85e-6)

# tones_wide bench: the same tones on the 500 kHz grid, for the 2 MHz mode
TONE_FREQS_WIDE = np.array([0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 10.0]) * 1e6
# 2 us, one period of the grid, from 55 ns after ready
WINDOW_WIDE = (1.85e-6, 3.85e-6)

THD_FREQ = 0.5e6
# differential EMF amplitude of benches/thd.sp
THD_EMF = 0.35
# One whole period of 500 kHz from 55 ns after ready, as the tones. Where the
# period starts moves the reading without a trend: on one record a corner run to
# 4.5 us, starts of 1.85, 1.9, 2.0, 2.2 and 2.5 us read -58.41, -58.24, -57.67,
# -57.19 and -57.97 dBc at slow and -64.25 to -63.05 dBc at tt (-64.37 from 2.5 us).
THD_WINDOW = (1.85e-6, 3.85e-6)

WAKE_EN = 0.5e-6
WAKE_CHECK = 3.0e-6
# the settled value: the mean of the last eight samples before en falls, four
# periods of the 16 MHz cross-swap ripple, which start 0.25 us after the check
WAKE_FINAL = 0.25e-6
# en falls again here, so the settling record ends
WAKE_END = 4.0e-6

# wake_wide bench: en rises at 30 ns and the DC gives way to the tone at 3.33 us
WIDE_EN = 30e-9
WIDE_DC_END = 3.33e-6
# eight samples, four periods of the 16 MHz cross-swap ripple
WIDE_FINAL = 0.25e-6
WIDE_THD_FREQ = 1.0e6
WIDE_THD_EMF = 0.35
# one whole period of 1 MHz, 0.8 us after the tone starts: from 0.5 us the DC step's
# ringing still read -55 dBc of false harmonics (whole filter at tt)
WIDE_THD_WINDOW = (4.13e-6, 5.13e-6)


def differential_samples(folder, name):
    table = read_table(os.path.join(folder, name), ["time", "v(track)", "v(holdp)", "v(holdn)"])
    times, held_p = held_samples(table["time"], table["v(track)"], table["v(holdp)"])
    _, held_n = held_samples(table["time"], table["v(track)"], table["v(holdn)"])
    return times, held_p - held_n


def in_window(times, values, window):
    keep = (times >= window[0]) & (times < window[1])
    return times[keep], values[keep]


def tone_figures(times, diff, freqs=TONE_FREQS):
    """-3 dB frequency, rejection and gain of each tone from held differential samples.

    The rejection is the gain of the lowest tone over that of the highest.
    """
    amplitudes, _ = fit_tones(times, diff, freqs)
    gains = 20 * np.log10(amplitudes / TONE_EMF)
    figures = {"f3db_mhz": minus_3db_frequency(freqs, gains) / 1e6,
               "rejection_db": gains[0] - gains[-1]}
    for f, gain in zip(freqs, gains):
        figures[f"gain_{int(round(f / 1e3))}k_db"] = gain
    return figures


def tones(folder):
    return tone_figures(*in_window(*differential_samples(folder, "tones.dat"), WINDOW))


def tones_wide(folder):
    times, diff = in_window(*differential_samples(folder, "tones_wide.dat"), WINDOW_WIDE)
    return tone_figures(times, diff, TONE_FREQS_WIDE)


def distortion(folder, record, freq, emf, window):
    """Distortion of the held samples, and the differential tone on the macro's pins."""
    times, diff = in_window(*differential_samples(folder, record), window)
    amplitudes, _ = fit_tones(times, diff, [freq])
    pins = read_table(os.path.join(folder, record), ["time", "v(vinp)", "v(vinn)"])
    pin_amplitude = uniform_fit_amplitude(pins["time"], pins["v(vinp)"] - pins["v(vinn)"],
                                          freq, window)
    return {"thd_dbc": thd_dbc(times, diff, freq),
            "thd_in_mvpp": 2e3 * pin_amplitude,
            "thd_gain_db": 20 * np.log10(amplitudes[0] / emf)}


def thd(folder):
    return distortion(folder, "thd.dat", THD_FREQ, THD_EMF, THD_WINDOW)


def wake(folder):
    times, diff = in_window(*differential_samples(folder, "wake.dat"), (0.0, WAKE_END))
    return {"settle_err_pct": settle_error_pct(times, diff, WAKE_EN + WAKE_CHECK, WAKE_FINAL)}


def wake_wide(folder):
    """Settling of the wide wake from the DC part of the record, distortion from the tone."""
    times, diff = in_window(*differential_samples(folder, "wake_wide.dat"), (0.0, WIDE_DC_END))
    figures = {"settle_err_pct": settle_error_pct(times, diff, WIDE_EN + WAKE_CHECK, WIDE_FINAL)}
    figures.update(distortion(folder, "wake_wide.dat", WIDE_THD_FREQ, WIDE_THD_EMF, WIDE_THD_WINDOW))
    return figures


BENCHES = {"tones": tones, "thd": thd, "wake": wake, "tones_wide": tones_wide, "wake_wide": wake_wide}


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
