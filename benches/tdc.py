#!/usr/bin/env python3
# ============================================================================
#  tdc.py                 TDC thresholds, steps and span from the ramp
# ============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, crossings, print_figure, read_wrdata  # noqa: E402

LEVELS          = 88
SETTLE_S        = 19e-9      # the latency conversion and the CKV line start-up come first
LATENCY_MAX_S   = 4e-9
RESOLUTION_MAX  = 1.0e-12    # largest phase gap between ramp conversions
PERIOD_SPREAD   = 0.002      # CKV periods may differ by this share
AGREE           = 20         # conversions on each side that a flip is judged by
SEAM_MAX        = 2          # thresholds allowed at the first ramp conversion


# ----------------------------------------------------------------------------
#  Conversions
# ----------------------------------------------------------------------------

def half(wave):
    return 0.5 * max(float(np.max(wave["v(fsrc)"])), float(np.max(wave["v(csrc)"])))


def wrap(value, period):
    """Value folded into (-period/2, period/2]."""
    return value - period * np.ceil(value / period - 0.5)


def source_edges(wave):
    """Rising FREF source edges and the CKV period, with the first rising CKV source edge as phase zero."""
    time, level = wave["time"], half(wave)
    fref = crossings(time, wave["v(fsrc)"], level, "rise")
    ckv = crossings(time, wave["v(csrc)"], level, "rise")
    if fref.size < 16 or ckv.size < 8:
        raise MeasureError(f"{fref.size} FREF and {ckv.size} CKV edges are too few for a ramp")
    period = float(np.median(np.diff(ckv)))
    if np.ptp(np.diff(ckv)) > PERIOD_SPREAD * period:
        raise MeasureError("the CKV source is not periodic")
    return fref, period, ckv[0]


def latencies(wave, start):
    """Time from the first FREF edge to each level's first rise; CKV is held high and every level starts low."""
    time, level = wave["time"], half(wave)
    result = np.empty(LEVELS)
    for k in range(LEVELS):
        rises = crossings(time, wave[f"v(q{k})"], level, "rise")
        rises = rises[rises > start]
        if rises.size == 0 or rises[0] - start > LATENCY_MAX_S:
            raise MeasureError(f"q{k} did not rise after the first conversion")
        result[k] = rises[0] - start
    return result


def codes(wave, fref, latency):
    """Each level read half a FREF period after its own latency, one row a conversion.

    A level's next decision comes a whole FREF period after this one, so the
    reading sits in the middle of the time that the decision is held.
    Conversions that the run ends before reading are dropped."""
    time, level = wave["time"], half(wave)
    spacing = float(np.median(np.diff(fref)))
    when = fref[:, None] + latency[None, :] + 0.5 * spacing
    keep = np.all(when <= time[-1], axis=1)
    bits = np.empty((int(np.count_nonzero(keep)), LEVELS), dtype=int)
    for k in range(LEVELS):
        bits[:, k] = np.interp(when[keep, k], time, wave[f"v(q{k})"]) > level
    return bits, keep


# ----------------------------------------------------------------------------
#  Thresholds and steps
# ----------------------------------------------------------------------------

def thresholds(phase, bits, period):
    """Rising and falling CKV thresholds of every level from codes sorted by phase over one period.

    A level flips 0 to 1 as FREF passes its rising threshold. A flip is placed
    midway between the two conversions around it. Where a level flips more
    than once for one edge, each flip beyond the first counts as a bubble, and
    the threshold is the flip that agrees best with the conversions on either
    side of it, so that a lone wrong decision cannot move it."""
    found = {"rise": np.full(LEVELS, np.nan), "fall": np.full(LEVELS, np.nan)}
    extra, missing = 0, []
    count = phase.size
    closed = np.append(phase, phase[0] + period)
    for k in range(LEVELS):
        column = bits[:, k]
        following = np.roll(column, -1)
        for edge, (before, after) in (("rise", (0, 1)), ("fall", (1, 0))):
            at = np.nonzero((column == before) & (following == after))[0]
            if at.size == 0:
                missing.append(f"q{k} {edge}")
                continue
            extra += at.size - 1
            score = [np.count_nonzero(column[(index - np.arange(AGREE)) % count] == before)
                     + np.count_nonzero(column[(index + 1 + np.arange(AGREE)) % count] == after) for index in at]
            best = at[np.asarray(score) == max(score)]
            found[edge][k] = float(np.mean(0.5 * (closed[best] + closed[best + 1])))
    if missing:
        raise MeasureError(f"{len(missing)} thresholds are missing from the ramp: {', '.join(missing[:6])}")
    return found, extra


def steps(level_thresholds, period):
    """Steps between adjacent levels; a later level flips at an earlier FREF phase."""
    return wrap(level_thresholds[:-1] - level_thresholds[1:], period)


def within_period(edge_steps, period):
    """Steps that start less than one CKV period after level 0."""
    start = np.concatenate([[0.0], np.cumsum(edge_steps)[:-1]])
    return start < period


def summary(phase, bits, period):
    found, extra = thresholds(phase, bits, period)
    rise, fall = steps(found["rise"], period), steps(found["fall"], period)
    rise_in, fall_in = within_period(rise, period), within_period(fall, period)
    reversed_levels = int(np.count_nonzero(rise < 0) + np.count_nonzero(fall < 0))
    inner = np.concatenate([rise[rise_in], fall[fall_in]])
    return {
        "step_max_ps":      max(float(np.max(rise[rise_in])), float(np.max(fall[fall_in]))) * 1e12,
        "step_max_rise_ps": float(np.max(rise[rise_in])) * 1e12,
        "step_max_fall_ps": float(np.max(fall[fall_in])) * 1e12,
        "step_min_ps":      float(np.min(inner)) * 1e12,
        "step_mean_ps":     float(np.mean(np.concatenate([rise, fall]))) * 1e12,
        "span_ps":          min(float(np.sum(rise)), float(np.sum(fall))) * 1e12,
        "span_rise_ps":     float(np.sum(rise)) * 1e12,
        "span_fall_ps":     float(np.sum(fall)) * 1e12,
        "step_max_all_ps":  float(np.max(np.concatenate([rise, fall]))) * 1e12,
        "levels_in_period": int(min(np.count_nonzero(rise_in), np.count_nonzero(fall_in))) + 1,
        "bubbles":          int(extra + reversed_levels),
        "ramp_step_ps":     float(np.max(np.diff(np.append(phase, phase[0] + period)))) * 1e12,
    }


def analyse(wave):
    for name in ("time", "v(fsrc)", "v(csrc)", *(f"v(q{k})" for k in range(LEVELS))):
        if name not in wave:
            raise MeasureError(f"the ramp file has no column {name}")
    fref, period, zero = source_edges(wave)
    latency = latencies(wave, fref[0])
    bits, keep = codes(wave, fref, latency)
    fref = fref[keep]
    ramp = fref >= SETTLE_S
    phase, bits = np.mod(fref[ramp] - zero, period), bits[ramp]
    if phase.size < 16:
        raise MeasureError(f"only {phase.size} ramp conversions")
    seam = phase[0]
    order = np.argsort(phase, kind="stable")
    phase, bits = phase[order], bits[order]

    # a phase seen twice keeps its first conversion
    fresh = np.append(True, np.diff(phase) > 0.05e-12)
    phase, bits = phase[fresh], bits[fresh]
    gap = float(np.max(np.diff(np.append(phase, phase[0] + period))))
    if gap > RESOLUTION_MAX * 1.02:
        raise MeasureError(f"the ramp leaves a gap of {gap * 1e12:.2f} ps, over {RESOLUTION_MAX * 1e12:.1f} ps")
    # levels still held from the start-up all flip at the seam of the ramp
    found, _ = thresholds(phase, bits, period)
    near = [np.abs(wrap(found[edge] - seam, period)) < 0.6 * gap for edge in found]
    if np.count_nonzero(near) > SEAM_MAX:
        raise MeasureError(f"{np.count_nonzero(near)} thresholds lie at the first ramp conversion, "
                           f"so the TDC had not settled by {SETTLE_S * 1e9:g} ns")
    result = summary(phase, bits, period)
    result["latency_ns"] = float(np.max(latency)) * 1e9
    result["period_ps"] = period * 1e12
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    result = analyse(read_wrdata(pathlib.Path(folder) / "ramp.txt"))
    for name, value in result.items():
        print_figure(name, value)

    # a bubble is a failure of the TDC, so the run fails after its figures
    if result["bubbles"]:
        sys.exit(f"tdc.py: {result['bubbles']} bubbles in the code")


if __name__ == "__main__":
    main()
