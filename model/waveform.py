# ============================================================================
#  waveform.py            Waveform files and edge times
# ============================================================================

import pathlib

import numpy as np


class ModelError(RuntimeError):
    pass


def read_wrdata(path):
    """Columns of an ngspice 'wrdata' file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such waveform file")
    with path.open() as handle:
        names = handle.readline().split()
        if not names or names[0].lower() != "time":
            raise ModelError(f"{path}: the first line must name the columns, starting with time")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ModelError(f"{path}: unreadable number ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ModelError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, {len(names)} named")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ModelError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, direction):
    """Times where value crosses level in one direction, linearly interpolated between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise ModelError("crossings needs two equal arrays of at least two samples")
    level = np.broadcast_to(np.asarray(level, float), value.shape)
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ModelError(f"direction is rise or fall, not {direction!r}")
    offset0 = value[index] - level[index]
    offset1 = value[index + 1] - level[index + 1]
    return time[index] + offset0 / (offset0 - offset1) * (time[index + 1] - time[index])


def frequency(edges):
    """Mean frequency of a run of like edges, first to last."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise ModelError(f"{edges.size} edges are too few for a frequency")
    if np.any(np.diff(edges) <= 0):
        raise ModelError("edges are not in time order")
    return (edges.size - 1) / (edges[-1] - edges[0])


def last_before(edges, times):
    """Index of the last edge at or before each time, -1 where there is none."""
    return np.searchsorted(edges, times, side="right") - 1
