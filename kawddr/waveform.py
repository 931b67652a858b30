"""Simulated waveforms read back from ngspice and the threshold crossings taken from them."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_waveform(path, count=1, error=WaveformError):
    """Time and `count` voltage vectors from an ngspice wrdata file (a time column before each vector)."""
    path = Path(path)
    if not path.is_file():
        raise error(f"waveform {path} does not exist")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise error(f"waveform {path} is not numeric: {problem}") from None
    if table.shape[0] < 4 or table.shape[1] != 2 * count:
        raise error(f"waveform {path} has shape {table.shape}, not rows of {count} time and voltage pairs")
    time = table[:, 0]
    for index in range(1, count):
        if not np.array_equal(table[:, 2 * index], time):
            raise error(f"waveform {path} has time columns that differ")
    vectors = [check_waveform(time, table[:, 2 * index + 1], error=error)[1] for index in range(count)]
    return time, vectors


def check_waveform(time, volts, error=WaveformError, points=4):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < points:
        raise error(f"time and voltage must be equal one-dimensional arrays of {points} points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise error("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise error("waveform time does not increase")
    return time, volts


def crossings(time, volts, level, rising, error=WaveformError):
    """Times where volts crosses level in one direction, by linear interpolation."""
    time, volts = check_waveform(time, volts, error=error, points=2)
    if not np.isfinite(level):
        raise error(f"level {level} is not finite")
    above = volts > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
