# ============================================================================
#  clocks.py              Clock edges, cycle counts, duty and words
# ============================================================================

import numpy as np

from measure import MeasureError, crossings

# ----------------------------------------------------------------------------
#  Edges
# ----------------------------------------------------------------------------


def edges(time, value, low, high):
    """Rising and falling edges of a clock, timed at the middle of low and high.

    An edge counts only once the signal has passed the far threshold, so
    ringing about the middle gives one edge and a runt that stays between the
    thresholds gives none.
    """
    if not low < high:
        raise MeasureError(f"thresholds {low} and {high} are not in order")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("edges needs two equal arrays of at least two samples")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not finite")
    middle = 0.5 * (low + high)
    mids = {"rise": crossings(time, value, middle, "rise"), "fall": crossings(time, value, middle, "fall")}

    # the state changes where the far threshold is passed
    outside = np.nonzero((value >= high) | (value <= low))[0]
    state = value[outside] >= high
    change = outside[1:][state[1:] != state[:-1]]
    found = {}
    for direction, at in (("rise", change[value[change] >= high]), ("fall", change[value[change] <= low])):
        position = np.searchsorted(mids[direction], time[at], side="right") - 1
        if np.any(position < 0):
            raise MeasureError(f"a {direction} has no middle crossing before it")
        found[direction] = mids[direction][position]
    return found["rise"], found["fall"]


def logic_edges(time, value, vdd):
    """Edges of a CMOS signal, with thresholds at 30% and 70% of vdd."""
    return edges(time, value, 0.3 * vdd, 0.7 * vdd)


# ----------------------------------------------------------------------------
#  Cycles
# ----------------------------------------------------------------------------


def cycle_counts(input_rises, output_rises):
    """Input rising edges within each whole output period, (rise k, rise k + 1].

    Output edges before the first input edge are left out, because the
    input edge that caused them is not in the record.
    """
    input_rises, output_rises = np.asarray(input_rises, float), np.asarray(output_rises, float)
    if input_rises.size == 0:
        raise MeasureError("the input has no edge")
    output_rises = output_rises[output_rises > input_rises[0]]
    if output_rises.size < 2:
        raise MeasureError(f"{output_rises.size} output edges are too few to count cycles")
    upper = np.searchsorted(input_rises, output_rises, side="right")
    return np.diff(upper)


def worst_count(counts, nominal):
    """The count farthest from nominal; of two equally far, the smaller."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no cycles were counted")
    distance = np.abs(counts - nominal)
    farthest = counts[distance == distance.max()]
    return int(farthest.min())


def duties(rises, falls):
    """High time over period, in per cent, of every whole cycle from a rising edge."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    result = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"the cycle from {start:.4g} s has {inside.size} falling edges")
        result.append(100.0 * (inside[0] - start) / (stop - start))
    if not result:
        raise MeasureError("no whole cycle to take a duty from")
    return np.array(result)


def worst_duty(rises, falls):
    """The duty farthest from 50%; of two equally far, the lower."""
    values = duties(rises, falls)
    distance = np.abs(values - 50.0)
    return float(values[distance == distance.max()].min())


def worst_from_half(values):
    """Of several duties, the one farthest from 50%; of two equally far, the lower."""
    values = np.asarray(values, float)
    distance = np.abs(values - 50.0)
    return float(values[distance == distance.max()].min())


# ----------------------------------------------------------------------------
#  Words
# ----------------------------------------------------------------------------


def word_at(time, bits, vdd, when):
    """Binary word of several signals at one time, bits[0] the least significant."""
    word = 0
    for weight, value in enumerate(bits):
        level = np.interp(when, time, value)
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasureError(f"bit {weight} is at {level:.3f} V at {when:.4g} s, neither 0 nor 1")
        word += int(level > 0.5 * vdd) << weight
    return word
