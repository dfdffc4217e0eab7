"""Signals with a known answer, shared by the measurement tests."""

import numpy as np

from muniir import post

# a first-order low-pass at 1 MHz with 6 dB of flat loss
FC = 1.0e6
LOSS = 0.5


def first_order_tones(t):
    """The tones bench's eight tones, each through the known first-order low-pass."""
    total = np.zeros_like(t)
    for f in post.TONE_FREQS:
        h = LOSS / (1 + 1j * f / FC)
        total += post.TONE_EMF * abs(h) * np.sin(2 * np.pi * f * t + np.angle(h))
    return total
