#!/usr/bin/env python3
# ============================================================================
#  dco.py                 Oscillator bank figures from the bench waveform
# ============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, differential_frequency, print_figure, read_wrdata  # noqa: E402

# ----------------------------------------------------------------------------
#  Bench plan
# ----------------------------------------------------------------------------

WINDOW_S = 3e-9        # measured at the end of each code
GUARD_S = 0.1e-9       # kept clear of the next code edge
SHORTEST_S = 5e-9      # anything shorter is a transition between codes

ACQ_FULL = 63
TRK_FULL = 16
PVT_MIDDLE = 16
ACQ_MIDDLE = 31

# lower code of every measured adjacent pair: each binary carry and both ends
PVT_PAIRS = (0, 1, 3, 7, 15, 30)
ACQ_PAIRS = (0, 1, 3, 7, 15, 31, 62)


def high(pvt, acq=0):
    return (pvt, acq, 0)


def low(pvt, acq=ACQ_FULL):
    return (pvt, acq, TRK_FULL)


# ----------------------------------------------------------------------------
#  Codes and their frequencies
# ----------------------------------------------------------------------------

def segments(wave):
    """Runs of one code (pvt, acq, trk) as (code, start, stop), transitions left out."""
    try:
        time = wave["time"]
        codes = np.column_stack([wave["pvt"], wave["acq"], wave["trk"]])
    except KeyError as error:
        raise MeasureError(f"the waveform has no column {error}") from None
    if not np.all(np.isfinite(codes)) or np.any(np.abs(codes - np.round(codes)) > 1e-6):
        raise MeasureError("the code columns hold values that are not whole numbers")
    codes = np.round(codes).astype(int)
    change = np.nonzero(np.any(codes[1:] != codes[:-1], axis=1))[0] + 1
    bounds = np.concatenate(([0], change, [len(time)]))
    found = []
    for first, end in zip(bounds[:-1], bounds[1:]):
        start, stop = time[first], time[end - 1]
        if stop - start >= SHORTEST_S:
            found.append((tuple(int(x) for x in codes[first]), start, stop))
    return found


def code_frequencies(wave):
    """Frequency of outp - outn over the last WINDOW_S of each held code."""
    frequencies = {}
    for code, start, stop in segments(wave):
        if code in frequencies:
            raise MeasureError(f"code {code} is held twice")
        end = stop - GUARD_S
        frequencies[code] = differential_frequency(wave["time"], wave["v(outp)"], wave["v(outn)"], end - WINDOW_S, end)
    return frequencies


def pick(frequencies, code):
    if code not in frequencies:
        raise MeasureError(f"the run never held code pvt {code[0]} acq {code[1]} trk {code[2]}")
    return frequencies[code]


def step(upper, lower, what):
    """Frequency fall from one code to the next; a bank must lower the frequency as its code rises."""
    if not upper > lower:
        raise MeasureError(f"{what}: the frequency does not fall ({upper:.6g} Hz to {lower:.6g} Hz)")
    return upper - lower


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def pvt_overlap_pct(frequencies):
    """Least overlap of adjacent PVT bands as a share of the PVT step there."""
    shares = []
    for pvt in PVT_PAIRS:
        top_here, top_next = pick(frequencies, high(pvt)), pick(frequencies, high(pvt + 1))
        bottom_here = pick(frequencies, low(pvt))
        shares.append((top_next - bottom_here) / step(top_here, top_next, f"pvt {pvt} to {pvt + 1}") * 100)
    return min(shares)


def acq_pairs(frequencies):
    """(acquisition step in tracking steps, overlap in % of the step) for every measured pair."""
    pairs = []
    for acq in ACQ_PAIRS:
        top_here = pick(frequencies, high(PVT_MIDDLE, acq))
        top_next = pick(frequencies, high(PVT_MIDDLE, acq + 1))
        bottom_here = pick(frequencies, low(PVT_MIDDLE, acq))
        acq_step = step(top_here, top_next, f"acq {acq} to {acq + 1}")
        trk_step = step(top_here, bottom_here, f"tracking band at acq {acq}") / TRK_FULL
        pairs.append((acq_step / trk_step, (top_next - bottom_here) / acq_step * 100))
    return pairs


def figures(wave):
    frequencies = code_frequencies(wave)
    pairs = acq_pairs(frequencies)
    f_middle = pick(frequencies, high(PVT_MIDDLE, ACQ_MIDDLE))
    return {
        "f_low_ghz": pick(frequencies, low(31)) / 1e9,
        "f_high_ghz": pick(frequencies, high(0)) / 1e9,
        "pvt_overlap_pct": pvt_overlap_pct(frequencies),
        "acq_overlap_pct": min(overlap for _, overlap in pairs),
        "acq_step_max_trk": max(ratio for ratio, _ in pairs),
        "acq_step_min_trk": min(ratio for ratio, _ in pairs),
        "trk_step_khz": step(f_middle, pick(frequencies, low(PVT_MIDDLE, ACQ_MIDDLE)), "tracking band") / TRK_FULL / 1e3,
        "acq_step_mhz": step(pick(frequencies, high(PVT_MIDDLE)), pick(frequencies, high(PVT_MIDDLE, ACQ_FULL)),
                             "acquisition band") / ACQ_FULL / 1e6,
        "pvt_step_mhz": step(pick(frequencies, high(PVT_MIDDLE - 1)), pick(frequencies, high(PVT_MIDDLE)),
                             "pvt 15 to 16") / 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR names no run folder")
    for name, value in figures(read_wrdata(pathlib.Path(folder) / "wave.txt")).items():
        print_figure(name, value)


if __name__ == "__main__":
    main()
