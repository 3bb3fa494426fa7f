"""Reading ngspice wrdata files and finding threshold crossings."""

import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot give the figure asked for."""


def read_wrdata(path):
    """Columns of a file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise WaveformError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path} has {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path} has a time column that runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise WaveformError(f"no column {name}; the file has {', '.join(columns)}") from None


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
