#!/usr/bin/env python3
# ============================================================================
#  loop_levels.py         TDC codes of a closed run against its waveform
# ============================================================================

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import loopwave  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from phase import edges as code_edges  # noqa: E402
import tdc  # noqa: E402

PHV_UNIT = 2 ** -16                       # periods, as the logic logs phv
ROW_OFFSETS = range(-4, 5)


class LevelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Codes and edges
# ----------------------------------------------------------------------------

def codes_at(wave, times, levels, vdd):
    """TDC codes read at the given times, one row a time."""
    time = wave["time"]
    if np.any(np.asarray(times) > time[-1]):
        raise LevelError("a code is to be read after the end of the run")
    missing = [k for k in range(levels) if f"v(q{k})" not in wave]
    if missing:
        raise LevelError(f"the waveform lacks {len(missing)} TDC levels, from q{missing[0]}; run with --save-tdc")
    rows = np.searchsorted(time, times)
    return np.array([[int(wave[f"v(q{k})"][row] > vdd / 2) for k in range(levels)] for row in rows])


def code_times(code):
    """First rising edge, high time and low time of one code in levels; a time not seen is None."""
    rises, falls = code_edges(code)
    if rises.size == 0:
        raise LevelError("a TDC code shows no rising CKV edge")
    rise = int(rises[0])
    high = falls[falls > rise]
    low_start = falls[0] if falls.size else None
    low = None if low_start is None or not np.any(rises > low_start) else int(rises[rises > low_start][0] - low_start)
    return rise, (int(high[0] - rise) if high.size else None), low


def next_rise(fref, ckv_rise, ckv_fall):
    """Delay from each FREF edge to the next CKV rising edge, the CKV period that ends on that edge, and
    CKV's high time before it."""
    fref, rise, fall = (np.asarray(edges, float) for edges in (fref, ckv_rise, ckv_fall))
    after = np.searchsorted(rise, fref, side="right")
    if np.any(after < 1) or np.any(after >= rise.size):
        raise LevelError("a FREF edge lies outside CKV's rising edges")
    period = rise[after] - rise[after - 1]
    last_fall = np.searchsorted(fall, rise[after], side="left") - 1
    if np.any(last_fall < 0) or np.any(fall[last_fall] < rise[after - 1]):
        raise LevelError("a CKV period has no falling edge")
    return rise[after] - fref, period, fall[last_fall] - rise[after - 1]


# ----------------------------------------------------------------------------
#  Transfer of the TDC in the loop
# ----------------------------------------------------------------------------

def transfer(delay, period, rise, levels_in_period):
    """Line through the delays against the code's edge position (rise - 0.5), after each delay is moved by
    whole periods to the edge that the code names. Returns the step, the offset and each residual, in
    seconds."""
    delay, period = np.asarray(delay, float), np.asarray(period, float)
    position = np.asarray(rise, float) - 0.5
    if delay.size < 4 or delay.shape != position.shape or period.shape != position.shape:
        raise LevelError(f"{delay.size} delays with {position.size} codes are too few or do not match")
    guess_step = float(np.median(period)) / levels_in_period
    offset = float(np.median(delay - guess_step * position))
    moved = delay + period * np.round((offset + guess_step * position - delay) / period)
    step, offset = np.polyfit(position, moved, 1)
    if not 0.5 * guess_step < step < 2 * guess_step:
        raise LevelError(f"the fitted step of {step * 1e12:.2f} ps is far from the period's share "
                         f"({guess_step * 1e12:.2f} ps)")
    return float(step), float(offset), moved - (offset + step * position)


def logic_fraction(phv):
    """The fraction eps that the logic decoded, from its logged phv = count - eps."""
    return np.mod(-np.asarray(phv, float) * PHV_UNIT, 1.0)


def aligned_fraction(eps, rows, rise):
    """Row shift at which the logic's decoded fractions best match the codes, the one at which
    (rise - 0.5) / eps is most nearly constant, and that period in levels for each code. rows are the log
    rows of the words that compare with the codes."""
    eps, rows, position = np.asarray(eps, float), np.asarray(rows, int), np.asarray(rise, float) - 0.5
    best = None
    for shift in ROW_OFFSETS:
        taken = rows + shift
        inside = (taken >= 0) & (taken < eps.size)
        usable = np.zeros(rows.size, bool)
        usable[inside] = eps[taken[inside]] > 0.05
        if np.count_nonzero(usable) < 4:
            continue
        ratio = np.full(rows.size, np.nan)
        ratio[usable] = position[usable] / eps[taken[usable]]
        spread = float(np.nanmax(ratio) - np.nanmin(ratio))
        if best is None or spread < best[1]:
            best = (shift, spread, ratio)
    if best is None:
        raise LevelError("the logic's fractions and the codes share fewer than four cycles")
    return best[0], best[2]


# ----------------------------------------------------------------------------
#  Thresholds of the TDC bench
# ----------------------------------------------------------------------------

def ramp_thresholds(wave):
    """Delay from FREF to the CKV rising edge at which each level turns high, from the TDC bench's ramp,
    as in benches/tdc.py; a level without a threshold is NaN. Returns the delays and the CKV period."""
    edges, period, phase = tdc.ramp_phases(wave)
    latency = tdc.latencies(wave, edges[0])
    bits = tdc.codes(wave, edges, latency)
    keep = np.all(bits >= 0, axis=1)
    keep[:tdc.SETTLE] = False
    order = np.argsort(phase[keep], kind="stable")
    found, _, _ = tdc.thresholds(phase[keep][order], bits[keep][order], period)
    return np.mod(period - found["rise"], period), period


def against_thresholds(delay, period, rise, threshold):
    """Each delay's place against the thresholds of the levels either side of its code's rising edge: the
    delay less the midpoint of the two thresholds, and half their distance. The common offset is the one
    that keeps the largest excess over the half distance least, so a TDC whose closed-loop codes follow its
    ramp keeps every delay within it."""
    delay, period, rise = np.asarray(delay, float), np.asarray(period, float), np.asarray(rise, int)
    threshold = np.asarray(threshold, float)
    if np.any(rise < 1) or np.any(rise >= threshold.size):
        raise LevelError("a code's rising edge lies outside the ramp's levels")
    below, above = threshold[rise - 1], threshold[rise]
    if not np.all(np.isfinite(below) & np.isfinite(above)):
        raise LevelError("the ramp has no threshold for a level that the codes use")
    width = np.mod(above - below, float(np.median(period)))
    middle = below + width / 2
    place = delay - middle
    place = place - period * np.round((place - np.median(place)) / period)
    half = width / 2
    offset = (np.max(place - half) + np.min(place + half)) / 2
    return place - offset, half


# ----------------------------------------------------------------------------
#  Word against waveform, cycle by cycle
# ----------------------------------------------------------------------------

def word_departure(word, wave, lag):
    """Each word's departure from the waveform's error lag edges earlier, less the median, as the bench
    finds its spread; NaN where there is no word."""
    word, wave = np.asarray(word, float), np.asarray(wave, float)
    departure = np.full(wave.size, np.nan)
    for k in range(lag, min(word.size, wave.size + lag)):
        if np.isfinite(word[k]):
            departure[k - lag] = word[k] - wave[k - lag]
    if np.count_nonzero(np.isfinite(departure)) < 3:
        raise LevelError("fewer than three words meet the waveform")
    return departure - np.nanmedian(departure)


def analyse(folder, name, tank_prefix, cycles, vdd):
    folder = pathlib.Path(folder)
    wave = read_wrdata(folder / f"{name}.txt")
    log = loop.read_cosim_log(folder / "cosim.log")
    levels = sum(1 for key in wave if key.startswith("v(q"))
    if levels == 0:
        raise LevelError(f"{folder / name}.txt holds no TDC level; run the bench with --save-tdc")

    # the bench's own figures, for the restart, window and lag
    alpha, rho = loop.design_coefficients()
    _, step_at = loop.reference_edges(0.0, cycles)
    figures = loop.loop_figures(wave, log, vdd, step_at, cycles, alpha, rho, loop.CODE_LATENCY, tank_prefix)
    fref = figures["fref"]
    ckv_node = wave[f"v({tank_prefix}ckv)"]
    rise = crossings(wave["time"], ckv_node, vdd / 2, "rise")
    fall = crossings(wave["time"], ckv_node, vdd / 2, "fall")

    # words over the window, as loop_figures compares them
    words, first_edge, _ = loop.tracking_words(log, fref)
    word = np.full(fref.size, np.nan)
    shown = min(words.size, fref.size - first_edge)
    last = min(first_edge + shown, figures["window"].stop + figures["lag"])
    word[first_edge:last] = words[:last - first_edge]
    measured = loopwave.phase_error(fref, rise, loop.FCW, figures["restart"])
    departure = word_departure(word, measured, figures["lag"]) * figures["period_s"]
    edges = np.nonzero(np.isfinite(departure))[0]

    # codes of those edges and CKV at FREF
    codes = codes_at(wave, fref[edges] + loop.TDC_READ_S, levels, vdd)
    times = [code_times(code) for code in codes]
    code_rise = np.array([t[0] for t in times])
    delay, period, high_s = next_rise(fref[edges], rise, fall)
    high = [t[1] for t in times if t[1] is not None]
    low = [t[2] for t in times if t[2] is not None]
    levels_in_period = (np.mean(high) + np.mean(low)) if high and low else float(np.median(period)) / 8e-12
    step, offset, residual = transfer(delay, period, code_rise, levels_in_period)

    # the logic's own fractions, on the rows of the same words
    rows = np.nonzero(log["gear"] == 3)[0][0] - first_edge + edges + figures["lag"]
    shift, logic_levels = aligned_fraction(logic_fraction(log["phv"]), rows, code_rise)
    return {"edges": edges, "departure": departure[edges], "rise": code_rise, "delay": delay, "period": period,
            "high_s": high_s, "high": high, "low": low, "step": step, "offset": offset, "residual": residual,
            "logic_levels": logic_levels, "row_shift": shift, "lag": figures["lag"],
            "spread_s": figures["word_spread_s"], "levels": levels}


def report(result):
    step, period = result["step"], float(np.median(result["period"]))
    position = result["rise"] - 0.5
    levels = np.nanmedian(result["logic_levels"])
    gain = position * (period / levels - step)
    gain -= np.median(gain)
    print(f"word spread {result['spread_s'] * 1e12:.2f} ps at lag {result['lag']}, {result['edges'].size} words")
    print(f"transfer step {step * 1e12:.2f} ps, offset {result['offset'] * 1e12:.1f} ps, "
          f"{period / step:.1f} levels a period against the logic's {levels:.2f}")
    high_s = result["high_s"]
    print(f"CKV period {np.min(result['period']) * 1e12:.2f} to {np.max(result['period']) * 1e12:.2f} ps, "
          f"high time {np.min(high_s) * 1e12:.1f} to {np.max(high_s) * 1e12:.1f} ps "
          f"({np.median(high_s) / period * 100:.1f}%), code high {np.mean(result['high']):.1f} "
          f"and low {np.mean(result['low']):.1f} levels")
    print(f"{'edge':>4} {'rise':>4} {'delay ps':>9} {'high ps':>8} {'word ps':>8} {'gain ps':>8} {'residual ps':>11} "
          f"{'eps levels':>10}")
    for k in np.argsort(result["delay"] - result["offset"] - result["residual"], kind="stable"):
        print(f"{result['edges'][k]:4d} {result['rise'][k]:4d} {result['delay'][k] * 1e12:9.2f} {high_s[k] * 1e12:8.2f} "
              f"{result['departure'][k] * 1e12:8.2f} {gain[k] * 1e12:8.2f} {result['residual'][k] * 1e12:11.2f} "
              f"{result['logic_levels'][k]:10.2f}")
    explained = gain - result["residual"]
    rest = result["departure"] - (explained - np.median(explained))
    print(f"residual {np.min(result['residual']) * 1e12:+.2f} to {np.max(result['residual']) * 1e12:+.2f} ps "
          f"against +-{step * 1e12 / 2:.2f} ps of quantisation; word less gain and residual "
          f"{np.min(rest) * 1e12:+.2f} to {np.max(rest) * 1e12:+.2f} ps")


def report_ramp(result, path):
    """The closed run's delays against the thresholds of a TDC bench ramp at the same corner."""
    threshold, ramp_period = ramp_thresholds(read_wrdata(path))
    place, half = against_thresholds(result["delay"], result["period"], result["rise"], threshold)
    levels = np.arange(threshold.size)
    used = np.isfinite(threshold)
    unwrapped = np.unwrap(threshold[used], period=ramp_period)
    line = np.polyfit(levels[used], unwrapped, 1)
    departure = np.full(threshold.size, np.nan)
    departure[used] = unwrapped - np.polyval(line, levels[used])
    steps = np.diff(unwrapped)
    print(f"ramp {path}: CKV period {ramp_period * 1e12:.1f} ps, step {line[0] * 1e12:.2f} ps, steps "
          f"{np.min(steps) * 1e12:.0f} to {np.max(steps) * 1e12:.0f} ps, thresholds "
          f"{np.nanmin(departure) * 1e12:+.1f} to {np.nanmax(departure) * 1e12:+.1f} ps from the line")
    print(f"{'edge':>4} {'rise':>4} {'place ps':>9} {'half ps':>8} {'ramp below ps':>13} {'ramp above ps':>13}")
    for k in np.argsort(result["rise"], kind="stable"):
        rise = result["rise"][k]
        print(f"{result['edges'][k]:4d} {rise:4d} {place[k] * 1e12:9.2f} {half[k] * 1e12:8.2f} "
              f"{departure[rise - 1] * 1e12:13.2f} {departure[rise] * 1e12:13.2f}")
    print(f"largest excess over the ramp's levels {np.max(np.abs(place) - half) * 1e12:+.2f} ps")


def main():
    parser = argparse.ArgumentParser(description="TDC codes of a closed run against its waveform.")
    parser.add_argument("folder", help="run folder with the waveform and cosim.log")
    parser.add_argument("--name", default="loop", help="waveform name, loop or settle")
    parser.add_argument("--cycles", type=int, default=loop.RUN_CYCLES)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--ramp", help="ramp.txt of the TDC bench at the same corner")
    args = parser.parse_args()
    prefix = "xtop." if args.name == "loop" else ""
    result = analyse(args.folder, args.name, prefix, args.cycles, args.vdd)
    report(result)
    if args.ramp:
        report_ramp(result, args.ramp)


if __name__ == "__main__":
    try:
        main()
    except (LevelError, loop.LoopError, MeasureError, loopwave.WaveError) as error:
        print(f"loop_levels: {error}", file=sys.stderr)
        sys.exit(1)
