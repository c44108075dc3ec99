# ============================================================================
#  measure.py             Waveform reading and edge measurements
# ============================================================================

import math
import pathlib

import numpy as np


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  ngspice wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a file written by 'wrdata' with wr_singlescale and wr_vecnames set."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: {len(rows)} rows, not all of {len(names)} columns")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
#  Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, direction="rise"):
    """Times where value crosses level, linearly interpolated between samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings needs two equal arrays of at least two samples")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction is rise or fall, not {direction!r}")
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency of a run of like edges, from the first to the last."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges are too few for a frequency")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in time order")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(time, plus, minus, start, stop):
    """Frequency of a differential signal from its rising zero crossings between start and stop."""
    time = np.asarray(time, float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 8:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds too few samples")
    difference = np.asarray(plus, float)[window] - np.asarray(minus, float)[window]
    return frequency(crossings(time[window], difference, 0.0, "rise"))


def pulse_widths(time, value, level):
    """High and low times of a clock, each interval between a crossing and the next opposite one."""
    rises, falls = crossings(time, value, level, "rise"), crossings(time, value, level, "fall")
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    high = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 1 and b[1] == 0]
    low = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 0 and b[1] == 1]
    return np.array(high), np.array(low)


def print_figure(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")
