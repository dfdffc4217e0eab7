"""Signals with a known answer, shared by the measurement tests."""

import os

import numpy as np

from muniir import post

# a first-order low-pass at 1 MHz with 6 dB of flat loss
FC = 1.0e6
LOSS = 0.5


def first_order_tones(t, freqs=post.TONE_FREQS, fc=FC):
    """The tones bench's eight tones, each through the known first-order low-pass."""
    total = np.zeros_like(t)
    for f in freqs:
        h = LOSS / (1 + 1j * f / fc)
        total += post.TONE_EMF * abs(h) * np.sin(2 * np.pi * f * t + np.angle(h))
    return total


def track_and_hold(signal, rate=32e6, step=0.25e-9, length=4.2e-6):
    """A sampled record as the bench writes it: track high for half a period."""
    time = np.arange(0, length, step)
    period = 1 / rate
    phase = np.mod(time, period)
    track = np.where(phase < period / 2, 1.8, 0.0)
    opened = time - (phase - period / 2)
    held = np.where(phase < period / 2, signal(time), signal(opened))
    return time, track, held


def write_record(folder, name, signal_p, signal_n, pins=None):
    time, track, held_p = track_and_hold(signal_p, length=6.7e-6)
    _, _, held_n = track_and_hold(signal_n, length=6.7e-6)
    columns = [time, track, held_p, held_n]
    names = "time v(track) v(holdp) v(holdn)"
    if pins:
        columns += [pins[0](time), pins[1](time)]
        names += " v(vinp) v(vinn)"
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(names + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
