"""Waveform tables written by ngspice's wrdata, and threshold crossings."""

import numpy as np


class WaveError(Exception):
    """A waveform file that is missing, empty or garbled."""


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}.

    The first column is time. Every name asked for must be in the header.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = stream.readlines()
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if not header:
        raise WaveError(f"{path}: empty file, no header")
    header = [word.lower() for word in header]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: unparsed line: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under a header of {len(header)}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: values that are not finite, or a time axis that does not rise")
    return {"time": data[:, 0]} | {name: data[:, header.index(name.lower())] for name in names}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
