"""Waveform helpers shared by the benches' post scripts."""
import numpy as np


def crossings(t, v, level, rising=None):
    """Times where v crosses level, interpolated linearly: rising (True), falling (False) or both (None)."""
    s = v - level
    if rising is None:
        idx = np.nonzero(np.sign(s[:-1]) * np.sign(s[1:]) < 0)[0]
    elif rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)
