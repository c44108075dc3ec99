#!/usr/bin/env python3
# ============================================================================
#  phase.py               Variable phase from captured counts and TDC codes
# ============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, crossings, print_figure, read_wrdata  # noqa: E402

LEVELS = 88
COUNT_BITS = 6
MODULUS = 64
SETTLE = 3            # positions dropped while the divider, lines and counter settle
POSITIONS = 200
READ_BEFORE_S = 200e-12
JUMP_STEPS = 2


# ----------------------------------------------------------------------------
#  TDC code
# ----------------------------------------------------------------------------

def clean(code):
    """Five-level majority across each level, with the end levels repeated, as the logic filters bubbles."""
    code = np.asarray(code, int)
    if code.ndim != 1 or code.size < 5 or np.any((code != 0) & (code != 1)):
        raise MeasureError("a TDC code must be a row of at least five 0 and 1 levels")
    padded = np.concatenate([[code[0]] * 2, code, [code[-1]] * 2])
    votes = sum(padded[k:k + code.size] for k in range(5))
    return (votes >= 3).astype(int)


def edges(code):
    """Indices k of the rising and falling edges, each between levels k-1 and k of the filtered code."""
    level = clean(code)
    rises = np.nonzero((level[:-1] == 0) & (level[1:] == 1))[0] + 1
    falls = np.nonzero((level[:-1] == 1) & (level[1:] == 0))[0] + 1
    return rises, falls


def first_rise(code):
    """Index of the first CKV rising edge in a code."""
    rises, falls = edges(code)
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("a TDC code lacks a rising or a falling CKV edge")
    return int(rises[0])


def high_low(code):
    """High time after the first rising edge and low time after the first falling edge, in steps."""
    rises, falls = edges(code)
    high = low = None
    if rises.size and np.any(falls > rises[0]):
        high = int(falls[falls > rises[0]][0] - rises[0])
    if falls.size and np.any(rises > falls[0]):
        low = int(rises[rises > falls[0]][0] - falls[0])
    return high, low


def period_steps(codes):
    """CKV period in TDC steps, the mean high time plus the mean low time over all codes."""
    times = [high_low(code) for code in codes]
    high = [h for h, _ in times if h is not None]
    low = [l for _, l in times if l is not None]
    if not high or not low:
        raise MeasureError("the TDC codes show no complete high and low time")
    return float(np.mean(high) + np.mean(low))


def fraction(code, steps):
    """eps, the first rising edge after FREF over the period; the edge lies half a level below its index."""
    return (first_rise(code) - 0.5) / steps


# ----------------------------------------------------------------------------
#  Variable phase
# ----------------------------------------------------------------------------

def variable_phase(eps, count_rise, count_fall):
    """PHV = N - eps modulo 64, N from the capture whose CKV edge lies at least a quarter period from FREF.

    The rule follows the count choice of rtl/phase_detect.sv on branch int2,
    which rests on the TDC's zero lying at the retimer's decision points:
    below a quarter period the falling-edge capture has counted the rising
    edge after FREF, from three quarters on it has not, and between them the
    rising-edge capture is read."""
    if not 0.0 <= eps < 2.0:
        raise MeasureError(f"fraction {eps:.3f} is outside the range of the logic")
    if eps < 0.25:
        count = count_fall - 1
    elif eps >= 0.75:
        count = count_fall
    else:
        count = count_rise
    return (count - eps) % MODULUS


def phase_steps(phv, advance, steps):
    """Advance of PHV from each position to the next, in TDC steps, less the whole CKV periods of FREF."""
    phv = np.asarray(phv, float)
    delta = np.diff(phv) - advance
    delta = (delta + MODULUS / 2) % MODULUS - MODULUS / 2
    return np.round(delta * steps, 9)


def capture_steps(fractions, counts, advance, offset=0.0):
    """Fractions at which a capture counts one more CKV edge than the sweep's advance, less offset, each folded
    into [-0.5, 0.5).

    As FREF moves later the next rising edge comes earlier in the TDC, so eps falls from one position to the
    next, and the capture steps where its sampling edge crosses the retimer's decision point. That crossing is
    placed midway between the two positions. The rising-edge capture steps at its decision less the TDC zero,
    and the falling-edge capture half a period after. Other count moves are left to reversals()."""
    fractions, counts = np.asarray(fractions, float), np.asarray(counts, int)
    extra = np.mod(np.diff(counts) - advance, MODULUS)
    at = np.nonzero(extra == 1)[0]
    if at.size == 0:
        raise MeasureError("a capture never stepped across the sweep")
    drop = np.mod(fractions[at] - fractions[at + 1], 1.0)
    place = fractions[at + 1] + 0.5 * drop - offset
    return np.mod(place + 0.5, 1.0) - 0.5


def farthest(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])


def reversals(step_sizes, tolerance=1e-6):
    """Positions where PHV steps back or jumps by more than two TDC steps."""
    step_sizes = np.asarray(step_sizes, float)
    return int(np.count_nonzero((step_sizes < -tolerance) | (step_sizes > JUMP_STEPS + tolerance)))


def sweep(codes, counts_rise, counts_fall, advance):
    """PHV of every position, its steps and the TDC period in steps."""
    steps = period_steps(codes)
    phv = []
    for position, (code, rise, fall) in enumerate(zip(codes, counts_rise, counts_fall)):
        try:
            phv.append(variable_phase(fraction(code, steps), rise, fall))
        except MeasureError as error:
            raise MeasureError(f"position {position}: {error}") from None
    return np.array(phv), phase_steps(phv, advance, steps), steps


# ----------------------------------------------------------------------------
#  Waveforms
# ----------------------------------------------------------------------------

def word(levels, names):
    """Integer from bit columns, most significant first."""
    value = 0
    for name in names:
        value = 2 * value + int(levels[name])
    return value


def reads(wave):
    """Codes and counts of each position, read 200 ps before the next FREF edge, where both are still held."""
    for name in ["v(fref)", "v(ckv)"] + [f"v(q{k})" for k in range(LEVELS)] \
            + [f"v(r{k})" for k in range(COUNT_BITS)] + [f"v(f{k})" for k in range(COUNT_BITS)]:
        if name not in wave:
            raise MeasureError(f"the waveform file has no {name}")
    time = wave["time"]
    half = 0.5 * float(np.max(wave["v(fref)"]))
    fref = crossings(time, wave["v(fref)"], half, "rise")
    ckv = crossings(time, wave["v(ckv)"], half, "rise")
    if fref.size < SETTLE + POSITIONS + 1:
        raise MeasureError(f"{fref.size} FREF edges, {SETTLE + POSITIONS + 1} needed")
    if ckv.size < 16:
        raise MeasureError(f"{ckv.size} CKV edges are too few")
    # least-squares periods, since the edges are interpolated on a coarse grid
    fref_period = float(np.polyfit(np.arange(fref.size), fref, 1)[0])
    ckv_period = float(np.polyfit(np.arange(ckv.size), ckv, 1)[0])

    codes, rise, fall = [], [], []
    for edge in fref[SETTLE + 1:SETTLE + POSITIONS + 1]:
        row = np.searchsorted(time, edge - READ_BEFORE_S, side="right") - 1
        levels = {name: wave[name][row] > half for name in wave if name != "time"}
        codes.append([int(levels[f"v(q{k})"]) for k in range(LEVELS)])
        rise.append(word(levels, [f"v(r{k})" for k in range(COUNT_BITS - 1, -1, -1)]))
        fall.append(word(levels, [f"v(f{k})" for k in range(COUNT_BITS - 1, -1, -1)]))
    return codes, rise, fall, fref_period, ckv_period


def analyse(wave):
    codes, rise, fall, fref_period, ckv_period = reads(wave)
    ratio = fref_period / ckv_period
    advance = round(ratio)
    phv, step_sizes, steps = sweep(codes, rise, fall, advance)
    fractions = [fraction(code, steps) for code in codes]
    rise_steps = capture_steps(fractions, rise, advance)
    fall_steps = capture_steps(fractions, fall, advance, 0.5)
    return {
        "reversals": reversals(step_sizes),
        "capture_rise_ps": farthest(rise_steps) * ckv_period * 1e12,
        "capture_fall_ps": farthest(fall_steps) * ckv_period * 1e12,
        "positions": len(phv),
        "sweep_step_ps": (ratio - advance) * ckv_period * 1e12,
        "tdc_period_steps": steps,
        "step_max_steps": float(np.max(step_sizes)),
        "step_min_steps": float(np.min(step_sizes)),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    result = analyse(read_wrdata(pathlib.Path(folder) / "wave.txt"))
    for name, value in result.items():
        print_figure(name, value)


if __name__ == "__main__":
    main()
