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


class WaveError(Exception):
    pass


def read_columns(path, columns, min_rows=2):
    """Columns of a wrdata file by lower-case name; WaveError when the file is missing, garbled or short,
    lacks a named column, or its time does not rise."""
    import os
    name = os.path.basename(path)
    if not os.path.exists(path):
        raise WaveError(f"{path} is missing: the deck did not write its waveforms")
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
    missing = [n for n in columns if n not in names]
    if missing:
        raise WaveError(f"{name} has no column {missing[0]}: {names}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise WaveError(f"{name} does not parse: {err}") from None
    if data.shape[1] != len(names):
        raise WaveError(f"{name} has {data.shape[1]} columns under {len(names)} names")
    if data.shape[0] < min_rows or not np.all(np.isfinite(data)):
        raise WaveError(f"{name}: too few points or values that are not numbers")
    if np.any(np.diff(data[:, names.index("time")]) <= 0):
        raise WaveError(f"{name}: time does not rise")
    return {n: data[:, i] for i, n in enumerate(names)}
