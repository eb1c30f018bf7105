"""Waveform tables from ngspice."""

import numpy as np


class WaveformError(ValueError):
    pass


def load(path):
    """Read a `wrdata` table written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or header[0] != "time":
        raise WaveformError(f"{path}: no header of vector names")
    if not rows:
        raise WaveformError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"no vector {name}") from None


def crossing(time, value, level, edge, after=0.0, before=np.inf):
    """First time in (after, before) where value crosses level on the given edge.

    Returns None when there is no such crossing.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = value > level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after < t < before:
            return float(t)
    return None


def sample(time, value, at):
    """Value at time `at`, by linear interpolation inside the record."""
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"time {at:g} is outside the record")
    return float(np.interp(at, time, value))


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t))
