#!/usr/bin/env python3
# ============================================================================
#  dco.py                 Oscillator bank figures from the bench waveform
# ============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, crossings, differential_frequency, print_figure, read_wrdata  # noqa: E402

# ----------------------------------------------------------------------------
#  Bench plan
# ----------------------------------------------------------------------------

WINDOW_S = 3e-9        # measured at the end of each hold
GUARD_S = 0.1e-9       # kept clear of the next edge
SHORTEST_S = 5e-9      # anything shorter is a transition between holds
SUPPLY_STEP_V = 0.05   # supply steps of the pushing test
SUPPLY_LEVEL_V = 1e-3  # supply resolution that separates holds
SETTLE_CYCLES = 4      # oscillator cycles in each window of the settling test
SETTLE_BAND = 0.1      # settled within this share of a tracking step

ACQ_FULL = 63
TRK_FULL = 16
TRK_HALF = 8
PVT_MIDDLE = 16
ACQ_MIDDLE = 31

# lower code of every measured adjacent pair: each binary carry and both ends
PVT_PAIRS = (0, 1, 3, 7, 15, 30)
ACQ_PAIRS = (0, 1, 3, 7, 15, 31, 62)

# holds in order as (pvt, acq, trk, ns, supply step in units of SUPPLY_STEP_V), the top of
# every band first, so that adjacent codes of a pair follow each other
START = (0, 0, 0, 16, 0)
BANK_EDGES = (
    (1, 0, 0, 8, 0), (2, 0, 0, 8, 0), (3, 0, 0, 8, 0), (4, 0, 0, 8, 0), (7, 0, 0, 8, 0),
    (8, 0, 0, 8, 0), (15, 0, 0, 8, 0), (16, 0, 0, 14, 0),
    (16, 1, 0, 7, 0), (16, 2, 0, 7, 0), (16, 3, 0, 7, 0), (16, 4, 0, 7, 0), (16, 7, 0, 7, 0),
    (16, 8, 0, 7, 0), (16, 15, 0, 7, 0), (16, 16, 0, 9, 0), (16, 31, 0, 8, 0), (16, 32, 0, 10, 0),
    (16, 62, 0, 8, 0), (16, 63, 0, 7, 0),
    (16, 62, 16, 7, 0), (16, 31, 16, 8, 0), (16, 15, 16, 7, 0), (16, 7, 16, 7, 0), (16, 3, 16, 7, 0),
    (16, 1, 16, 7, 0), (16, 0, 16, 7, 0),
    (30, 0, 0, 10, 0), (31, 0, 0, 8, 0),
    (31, 63, 16, 10, 0), (30, 63, 16, 8, 0), (15, 63, 16, 10, 0), (7, 63, 16, 8, 0), (3, 63, 16, 8, 0),
    (1, 63, 16, 8, 0), (0, 63, 16, 8, 0),
)
SETTLE_LOW = (PVT_MIDDLE, ACQ_MIDDLE, TRK_HALF)
SETTLE_HIGH = (PVT_MIDDLE, ACQ_MIDDLE + 1, TRK_HALF)
TAIL = (
    (*SETTLE_LOW, 12, 0), (*SETTLE_HIGH, 15, 0), (*SETTLE_LOW, 15, 0), (*SETTLE_LOW, 25, 1),
)
SCHEDULE = (START, *BANK_EDGES, *TAIL)

CODE_EDGE_NS = 0.05
SUPPLY_EDGE_NS = 0.5


# ----------------------------------------------------------------------------
#  Stimulus for benches/dco.sp
# ----------------------------------------------------------------------------

def timeline(schedule=SCHEDULE):
    """(start_ns, stop_ns, (pvt, acq, trk), supply_steps) for every hold."""
    rows, start = [], 0
    for pvt, acq, trk, hold, supply in schedule:
        rows.append((start, start + hold, (pvt, acq, trk), supply))
        start += hold
    return rows


def sources(schedule=SCHEDULE):
    """Code and supply sources of the bench deck, one line each."""
    rows = timeline(schedule)

    def bit_source(name, node, bit_of):
        points, now = [], None
        for start, _, code, _ in rows:
            level = bit_of(code)
            if now is None:
                points.append("0 " + ("{vdd}" if level else "0"))
            elif level != now:
                old, new = ("{vdd}" if now else "0"), ("{vdd}" if level else "0")
                points.append(f"{start:g}n {old} {start + CODE_EDGE_NS:g}n {new}")
            now = level
        return f"{name:<7}{node:<8}0 pwl({' '.join(points)})"

    lines = [bit_source(f"vpvt{k}", f"pvt{k}_s", lambda code, k=k: (code[0] >> k) & 1) for k in range(4, -1, -1)]
    lines += [bit_source(f"vacq{k}", f"acq{k}_s", lambda code, k=k: (code[1] >> k) & 1) for k in range(5, -1, -1)]
    lines.append(bit_source("vtrklo", "trklo_s", lambda code: int(code[2] >= TRK_HALF)))
    lines.append(bit_source("vtrkhi", "trkhi_s", lambda code: int(code[2] >= TRK_FULL)))

    points, now = [], None
    for start, _, _, supply in rows:
        level = "{vdd}" if supply == 0 else f"{{vdd+{supply * SUPPLY_STEP_V:g}}}"
        if now is None:
            points.append(f"0 {level}")
        elif level != now:
            points.append(f"{start:g}n {now} {start + SUPPLY_EDGE_NS:g}n {level}")
        now = level
    lines.append(f"{'vdd':<7}{'vdd':<8}0 pwl({' '.join(points)})")
    return lines


def stop_ns(schedule=SCHEDULE):
    return timeline(schedule)[-1][1]


# ----------------------------------------------------------------------------
#  Holds and their frequencies
# ----------------------------------------------------------------------------

def holds(wave):
    """Runs of one code and one supply level as ((pvt, acq, trk), supply_steps, start, stop)."""
    try:
        time = wave["time"]
        codes = np.column_stack([wave["pvt"], wave["acq"], wave["trk"]])
        supply = wave["v(vdd)"]
    except KeyError as error:
        raise MeasureError(f"the waveform has no column {error}") from None
    if not np.all(np.isfinite(codes)) or np.any(np.abs(codes - np.round(codes)) > 1e-6):
        raise MeasureError("the code columns hold values that are not whole numbers")
    if not np.all(np.isfinite(supply)):
        raise MeasureError("the supply column holds values that are not numbers")
    codes = np.round(codes).astype(int)
    levels = np.round((supply - supply[0]) / SUPPLY_LEVEL_V).astype(int)
    keys = np.column_stack([codes, levels])
    change = np.nonzero(np.any(keys[1:] != keys[:-1], axis=1))[0] + 1
    bounds = np.concatenate(([0], change, [len(time)]))
    found = []
    for first, end in zip(bounds[:-1], bounds[1:]):
        start, stop = time[first], time[end - 1]
        if stop - start >= SHORTEST_S:
            steps = levels[first] * SUPPLY_LEVEL_V / SUPPLY_STEP_V
            if abs(steps - round(steps)) > 0.1:
                raise MeasureError(f"the supply at {start:g} s is {levels[first]} mV off, not a whole step")
            found.append((tuple(int(x) for x in codes[first]), int(round(steps)), start, stop))
    return found


def hold_frequency(wave, stop):
    end = stop - GUARD_S
    return differential_frequency(wave["time"], wave["v(outp)"], wave["v(outn)"], end - WINDOW_S, end)


def code_frequencies(wave):
    """Frequency at the end of each bank-edge hold (tracking all off or all on, nominal supply)."""
    frequencies = {}
    for code, supply, _, stop in holds(wave):
        if supply != 0 or code[2] not in (0, TRK_FULL):
            continue
        if code in frequencies:
            raise MeasureError(f"code {code} is held twice")
        frequencies[code] = hold_frequency(wave, stop)
    return frequencies


def pick(frequencies, code):
    if code not in frequencies:
        raise MeasureError(f"the run never held code pvt {code[0]} acq {code[1]} trk {code[2]}")
    return frequencies[code]


def high(pvt, acq=0):
    return (pvt, acq, 0)


def low(pvt, acq=ACQ_FULL):
    return (pvt, acq, TRK_FULL)


def step(upper, lower, what):
    """Frequency fall from one code to the next; a bank must lower the frequency as its code rises."""
    if not upper > lower:
        raise MeasureError(f"{what}: the frequency does not fall ({upper:.6g} Hz to {lower:.6g} Hz)")
    return upper - lower


# ----------------------------------------------------------------------------
#  Bank figures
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


def tracking_step(frequencies):
    return step(pick(frequencies, high(PVT_MIDDLE, ACQ_MIDDLE)), pick(frequencies, low(PVT_MIDDLE, ACQ_MIDDLE)),
                "tracking band") / TRK_FULL


def bank_figures(frequencies):
    pairs = acq_pairs(frequencies)
    return {
        "f_low_ghz": pick(frequencies, low(31)) / 1e9,
        "f_high_ghz": pick(frequencies, high(0)) / 1e9,
        "pvt_overlap_pct": pvt_overlap_pct(frequencies),
        "acq_overlap_pct": min(overlap for _, overlap in pairs),
        "acq_step_max_trk": max(ratio for ratio, _ in pairs),
        "acq_step_min_trk": min(ratio for ratio, _ in pairs),
        "trk_step_khz": tracking_step(frequencies) / 1e3,
        "acq_step_mhz": step(pick(frequencies, high(PVT_MIDDLE)), pick(frequencies, high(PVT_MIDDLE, ACQ_FULL)),
                             "acquisition band") / ACQ_FULL / 1e6,
        "pvt_step_mhz": step(pick(frequencies, high(PVT_MIDDLE - 1)), pick(frequencies, high(PVT_MIDDLE)),
                             "pvt 15 to 16") / 1e6,
    }


# ----------------------------------------------------------------------------
#  Switch junctions
# ----------------------------------------------------------------------------

JUNCTION_COLUMNS = {"jpvt": "PVT", "jacq": "acquisition", "jtrk": "tracking"}


def junction_current(wave):
    """(largest forward current of any bank-switch junction in A, bank, time); reverse current counts as none."""
    worst = None
    for column, bank in JUNCTION_COLUMNS.items():
        if column not in wave:
            raise MeasureError(f"the waveform has no column {column}")
        current = np.asarray(wave[column], float)
        if current.size == 0 or not np.all(np.isfinite(current)):
            raise MeasureError(f"the junction column {column} holds values that are not numbers")
        index = int(np.argmax(current))
        if worst is None or current[index] > worst[0]:
            worst = (float(current[index]), bank, float(wave["time"][index]))
    return (max(worst[0], 0.0), worst[1], worst[2])


# ----------------------------------------------------------------------------
#  Code-change settling
# ----------------------------------------------------------------------------

def sliding_frequency(wave, start, stop, cycles=SETTLE_CYCLES):
    """(window centres, frequencies) over windows of whole cycles that start at each rising zero crossing."""
    time = np.asarray(wave["time"], float)
    window = (time >= start) & (time <= stop)
    difference = np.asarray(wave["v(outp)"], float)[window] - np.asarray(wave["v(outn)"], float)[window]
    edges = crossings(time[window], difference, 0.0, "rise")
    if edges.size < cycles + 2:
        raise MeasureError(f"{edges.size} oscillator edges between {start:g} and {stop:g} s are too few")
    return (edges[cycles:] + edges[:-cycles]) / 2, cycles / (edges[cycles:] - edges[:-cycles])


def settle_times(wave, band_hz):
    """Settling time of each code change of the settling test, from the last code edge to the first window
    after which every window lies within band_hz of the frequency at the end of the hold."""
    runs = [hold for hold in holds(wave) if hold[0][2] == TRK_HALF and hold[1] == 0]
    expected = [SETTLE_LOW, SETTLE_HIGH, SETTLE_LOW]
    if [code for code, _, _, _ in runs[:3]] != expected:
        raise MeasureError(f"the settling test holds {[code for code, _, _, _ in runs[:3]]}, not {expected}")
    times = []
    for before, after in zip(runs[:2], runs[1:3]):
        edge, stop = before[3], after[3]
        final = hold_frequency(wave, stop)
        centres, frequencies = sliding_frequency(wave, edge, stop - GUARD_S)
        outside = np.nonzero(np.abs(frequencies - final) > band_hz)[0]
        settled = centres[0] if outside.size == 0 else centres[outside[-1] + 1] if outside[-1] + 1 < centres.size else None
        if settled is None:
            raise MeasureError(f"the code change at {edge:g} s never settles within {band_hz:g} Hz")
        times.append(settled - edge)
    return times


# ----------------------------------------------------------------------------
#  Supply pushing
# ----------------------------------------------------------------------------

def pushing(wave):
    """(supply step in V, frequency move per volt in Hz/V) for every supply step made at the settling code."""
    runs = [hold for hold in holds(wave) if hold[0] == SETTLE_LOW]
    slopes = []
    for before, after in zip(runs, runs[1:]):
        if before[1] == after[1]:
            continue
        if after[2] - before[3] > 2e-9:
            raise MeasureError(f"the supply step at {before[3]:g} s does not join two holds")
        voltages = []
        for _, _, _, stop in (before, after):
            end = stop - GUARD_S
            window = (wave["time"] >= end - WINDOW_S) & (wave["time"] <= end)
            voltages.append(float(np.mean(wave["v(vdd)"][window])))
        volts = voltages[1] - voltages[0]
        if abs(volts) < SUPPLY_STEP_V / 2:
            raise MeasureError(f"the supply step at {before[3]:g} s is only {volts * 1e3:.3g} mV")
        slopes.append((volts, (hold_frequency(wave, after[3]) - hold_frequency(wave, before[3])) / volts))
    if not slopes:
        raise MeasureError("the run holds no supply step at the settling code")
    return slopes


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def figures(wave):
    frequencies = code_frequencies(wave)
    result = bank_figures(frequencies)
    current, _, _ = junction_current(wave)
    result["junction_current_ua"] = current * 1e6
    result["settle_ns"] = max(settle_times(wave, SETTLE_BAND * tracking_step(frequencies))) * 1e9
    slopes = pushing(wave)
    result["pushing_mhz_per_v"] = max(abs(slope) for _, slope in slopes) / 1e6
    for name, sign in (("pushing_up_mhz_per_v", 1), ("pushing_down_mhz_per_v", -1)):
        steps = [slope for volts, slope in slopes if volts * sign > 0]
        if steps:
            result[name] = max(steps, key=abs) / 1e6
    return result


def main(argv):
    if argv[1:] == ["--sources"]:
        print("\n".join(sources()))
        return
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR names no run folder")
    wave = read_wrdata(pathlib.Path(folder) / "wave.txt")
    _, bank, when = junction_current(wave)
    print(f"largest switch junction current in the {bank} bank at {when * 1e9:.3f} ns")
    for name, value in figures(wave).items():
        print_figure(name, value)


if __name__ == "__main__":
    main(sys.argv)
