# ============================================================================
#  counter.py             Counts, captures and strobe margins
# ============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from clocks import cycle_counts, logic_edges, worst_count  # noqa: E402
from measure import MeasureError, crossings, print_figure, read_wrdata  # noqa: E402

WORD_BITS = 6
CKV32_RATIO = 32

# The count is read once a CKV period, three quarters of a period after the
# CKV rising edge, where the strobes also land.
READ_PHASE = 0.75

# Fewest FREF edges and count reads for a run to count.
FEWEST_FREF_EDGES = 4
FEWEST_READS = 70


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveform file has no column {name}")
    return waves[name]


def word_or_none(time, bits, vdd, when):
    """The word of the bits at one time, or None while any bit is between 30% and 70% of vdd."""
    word = 0
    for weight, value in enumerate(bits):
        level = float(np.interp(when, time, value))
        if 0.3 * vdd < level < 0.7 * vdd:
            return None
        word += int(level > 0.5 * vdd) << weight
    return word


def used_pipeline(fref_rise, rise_decisions, fall_decisions):
    """The pipeline whose decision lies farther from the FREF edge, as the TDC's half-period bit picks it."""
    if rise_decisions.size == 0 or fall_decisions.size == 0:
        raise MeasureError("a retimer clock has no falling edge")
    to_rise = np.min(np.abs(rise_decisions - fref_rise))
    to_fall = np.min(np.abs(fall_decisions - fref_rise))
    return ("rise", to_rise) if to_rise >= to_fall else ("fall", to_fall)


def figures(waves):
    """Count errors, the ckv32 ratio and the strobe margins of one run."""
    time = column(waves, "time")
    vdd = float(np.median(column(waves, "supply")))
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"supply of {vdd} V is not a SKY130 core supply")
    level = 0.5 * vdd
    bits = [column(waves, f"bit{index}") for index in range(WORD_BITS)]

    # Nothing before the first FREF edge counts, so the clock path has settled.
    fref_rises, _ = logic_edges(time, column(waves, "v(fref)"), vdd)
    if fref_rises.size < FEWEST_FREF_EDGES:
        raise MeasureError(f"{fref_rises.size} FREF edges are too few")
    start = fref_rises[0]
    every_ckv_rise, _ = logic_edges(time, column(waves, "v(ckv)"), vdd)
    ckv_rises = every_ckv_rise[every_ckv_rise >= start]
    if ckv_rises.size < FEWEST_READS + 1:
        raise MeasureError(f"{ckv_rises.size} CKV edges are too few")
    period = float(np.median(np.diff(ckv_rises)))

    # the count, once a CKV period
    errors = 0
    previous = None
    for edge in ckv_rises[:-1]:
        word = word_or_none(time, bits, vdd, edge + READ_PHASE * period)
        if word is None:
            errors += 1
        elif previous is not None and word != (previous + 1) % (1 << WORD_BITS):
            errors += 1
        previous = word

    # ckv32 against CKV, over the whole record
    ckv32_rises, _ = logic_edges(time, column(waves, "v(ckv32)"), vdd)
    ckv32_ratio = worst_count(cycle_counts(every_ckv_rise, ckv32_rises), CKV32_RATIO)

    # Every change of a captured count bit, to time the strobes against.
    changes = np.sort(np.concatenate([np.concatenate([crossings(time, bit, level, "rise"),
                                                      crossings(time, bit, level, "fall")]) for bit in bits]))

    # The retimer's first stages decide where their own clocks fall.
    rise_decisions = crossings(time, column(waves, "ckvb"), level, "fall")
    fall_decisions = crossings(time, column(waves, "ckvd"), level, "fall")
    strobes = {kind: logic_edges(time, column(waves, f"v(cap_{kind})"), vdd)[0] for kind in ("rise", "fall")}
    captured = {kind: [column(waves, f"v({kind[0]}{index})") for index in range(WORD_BITS)]
                for kind in ("rise", "fall")}

    setup, hold, checked = [], [], 0
    for fref_rise in fref_rises[:-1]:
        kind, _ = used_pipeline(fref_rise, rise_decisions, fall_decisions)
        later = strobes[kind][(strobes[kind] > fref_rise) & (strobes[kind] < fref_rise + 4 * period)]
        if later.size == 0:
            errors += 1
            continue
        strobe = later[0]
        expected = word_or_none(time, bits, vdd, strobe)

        # the captured word, just before the next strobe of its kind
        following = strobes[kind][strobes[kind] > strobe]
        read = (following[0] if following.size else time[-1]) - 0.1 * period
        got = word_or_none(time, captured[kind], vdd, read)
        if expected is None or got != expected:
            errors += 1
        before, after = changes[changes < strobe], changes[changes > strobe]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"the strobe at {strobe:.4g} s has no count change on one side")
        setup.append(strobe - before[-1])
        hold.append(after[0] - strobe)
        checked += 1

    return {
        "count_errors": errors,
        "ckv32_ratio": ckv32_ratio,
        "setup_margin_ps": 1e12 * min(setup) if setup else float("nan"),
        "hold_margin_ps": 1e12 * min(hold) if hold else float("nan"),
        "reads": ckv_rises.size - 1,
        "captures": checked,
        "f_ckv_ghz": 1e-9 / period,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description="counter figures from counter_TAG.txt in $SIGNOFF_DIR")
    parser.add_argument("tags", nargs="+", help="one run for each tag")
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")

    every = {tag: figures(read_wrdata(pathlib.Path(folder) / f"counter_{tag}.txt")) for tag in options.tags}
    for tag, result in every.items():
        for name, value in result.items():
            print_figure(f"{name}_{tag}", value)

    # worst of every run
    print_figure("count_errors", sum(result["count_errors"] for result in every.values()))
    print_figure("ckv32_ratio", worst_count([result["ckv32_ratio"] for result in every.values()], CKV32_RATIO))
    print_figure("setup_margin_ps", min(result["setup_margin_ps"] for result in every.values()))
    print_figure("hold_margin_ps", min(result["hold_margin_ps"] for result in every.values()))


if __name__ == "__main__":
    main()
