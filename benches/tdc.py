#!/usr/bin/env python3
# ============================================================================
#  tdc.py                 TDC step and span from the ramp codes
# ============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, crossings, print_figure, read_wrdata  # noqa: E402

LEVELS = 88
SETTLE = 20         # the latency conversion and the CKV line start-up come first
LATENCY_MAX_S = 4e-9


# ----------------------------------------------------------------------------
#  Conversions
# ----------------------------------------------------------------------------

def half(wave):
    return 0.5 * max(float(np.max(wave["v(fsrc)"])), float(np.max(wave["v(csrc)"])))


def wrap(value, period):
    """Value folded into (-period/2, period/2]."""
    return value - period * np.ceil(value / period - 0.5)


def ramp_phases(wave):
    """FREF edge times, CKV period and the FREF phase against CKV of each conversion, in [0, period)."""
    time, level = wave["time"], half(wave)
    edges = crossings(time, wave["v(fsrc)"], level, "rise")
    ckv = crossings(time, wave["v(csrc)"], level, "rise")
    if edges.size < SETTLE + 8 or ckv.size < 8:
        raise MeasureError(f"{edges.size} FREF and {ckv.size} CKV edges are too few for a ramp")
    period = float(np.median(np.diff(ckv)))
    if np.ptp(np.diff(ckv)) > 0.01 * period:
        raise MeasureError("the CKV source is not periodic")
    return edges, period, np.mod(edges - ckv[0], period)


def latencies(wave, start):
    """Time from the first FREF edge to each level's first rise; the deck starts every level low."""
    time, level = wave["time"], half(wave)
    result = np.empty(LEVELS)
    for k in range(LEVELS):
        rises = crossings(time, wave[f"v(q{k})"], level, "rise")
        rises = rises[rises > start]
        if rises.size == 0 or rises[0] - start > LATENCY_MAX_S:
            raise MeasureError(f"q{k} did not rise after the first conversion")
        result[k] = rises[0] - start
    return result


def codes(wave, edges, latency):
    """Each level sampled half a conversion after its own latency, one row a conversion."""
    time, level = wave["time"], half(wave)
    spacing = float(np.median(np.diff(edges)))
    bits = np.zeros((edges.size, LEVELS), dtype=int)
    for k in range(LEVELS):
        when = edges + latency[k] + 0.5 * spacing
        bits[:, k] = np.interp(when, time, wave[f"v(q{k})"], right=np.nan) > level
        if when[-1] > time[-1]:
            bits[when > time[-1], k] = -1
    return bits


# ----------------------------------------------------------------------------
#  Thresholds and steps
# ----------------------------------------------------------------------------

def thresholds(phase, bits, period):
    """Rising and falling CKV thresholds of every level, from codes in order of phase.

    A flip between two conversions is placed midway between their phases. A
    level that flips more than once for one edge has bubbles; its threshold is
    taken from the largest cluster of flips."""
    found, extra, missing = {"rise": [], "fall": []}, 0, 0
    step = float(np.median(np.diff(phase)))
    for k in range(bits.shape[1]):
        column = bits[:, k]
        for edge, (before, after) in (("rise", (0, 1)), ("fall", (1, 0))):
            at = np.nonzero((column[:-1] == before) & (column[1:] == after))[0]
            places = 0.5 * (phase[at] + phase[at + 1])
            places = places[places < phase[0] + period]
            if places.size == 0:
                missing += 1
                found[edge].append(np.nan)
                continue
            extra += places.size - 1
            groups = np.split(places, np.nonzero(np.diff(places) > 2.5 * step)[0] + 1)
            found[edge].append(float(np.mean(max(groups, key=len))))
    return {edge: np.array(values) for edge, values in found.items()}, extra, missing


def steps(level_thresholds, period):
    """Steps between adjacent levels; a later level flips at an earlier FREF phase."""
    return wrap(level_thresholds[:-1] - level_thresholds[1:], period)


def summary(phase, bits, period):
    found, extra, missing = thresholds(phase, bits, period)
    if missing:
        raise MeasureError(f"{missing} level thresholds are missing from the ramp")
    rise, fall = steps(found["rise"], period), steps(found["fall"], period)
    both = 0.5 * (rise + fall)
    within = np.cumsum(both) <= period
    if not within.any():
        raise MeasureError("no step lies within one CKV period")
    return {
        "step_max_ps": max(float(np.max(rise[within])), float(np.max(fall[within]))) * 1e12,
        "step_min_ps": float(np.min(both[within])) * 1e12,
        "step_mean_ps": float(np.sum(both)) / both.size * 1e12,
        "span_ps": float(np.sum(both)) * 1e12,
        "step_max_rise_ps": float(np.max(rise[within])) * 1e12,
        "step_max_fall_ps": float(np.max(fall[within])) * 1e12,
        "step_max_all_ps": float(np.max(both)) * 1e12,
        "levels_in_period": int(np.count_nonzero(within)) + 1,
        "bubbles": int(extra + np.count_nonzero(rise <= 0) + np.count_nonzero(fall <= 0)),
        "missing_levels": int(missing),
        "ramp_step_ps": float(np.median(np.diff(phase))) * 1e12,
    }


def analyse(wave):
    edges, period, phase = ramp_phases(wave)
    latency = latencies(wave, edges[0])
    bits = codes(wave, edges, latency)
    keep = np.all(bits >= 0, axis=1)
    keep[:SETTLE] = False
    order = np.argsort(phase[keep], kind="stable")
    phase, bits = phase[keep][order], bits[keep][order]

    # a ramp a little over one period repeats its first phases; keep the first of each
    spacing = float(np.median(np.diff(phase)))
    fresh = np.append(True, np.diff(phase) > 0.25 * spacing)
    fresh[-1] &= phase[-1] - phase[0] < period - 0.25 * spacing
    phase, bits = phase[fresh], bits[fresh]
    gaps = np.diff(np.append(phase, phase[0] + period))
    if phase.size < 16 or np.max(gaps) > 3 * np.median(gaps):
        raise MeasureError("the ramp does not cover one CKV period")
    # the first conversion again, one period on, closes the circle
    result = summary(np.append(phase, phase[0] + period), np.vstack([bits, bits[:1]]), period)
    result["latency_ns"] = float(np.max(latency)) * 1e9
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    result = analyse(read_wrdata(pathlib.Path(folder) / "ramp.txt"))
    for name, value in result.items():
        print_figure(name, value)


if __name__ == "__main__":
    main()
