# ============================================================================
#  fit.py                 Block parameters from the block waveforms
# ============================================================================

import numpy as np

from .waveform import ModelError, crossings, frequency, last_before

# ----------------------------------------------------------------------------
#  Retimer
# ----------------------------------------------------------------------------


def decision_point(lags, period):
    """Decision point from the lags of the sampling edges after FREF.

    An edge samples FREF when it comes later than the decision point after
    FREF, so every lag lies in (d, d + period] and the edge one period
    earlier lies at or before d. The point is the middle of that bracket."""
    lags = np.asarray(lags, float)
    if lags.size < 8:
        raise ModelError(f"{lags.size} decisions are too few to bracket a decision point")
    low, high = float(np.max(lags)) - period, float(np.min(lags))
    if high < low:
        raise ModelError(f"the sampling edges are not one period apart: lags from {high * 1e12:.1f} "
                         f"to {(low + period) * 1e12:.1f} ps against a {period * 1e12:.1f} ps period")
    return 0.5 * (low + high), high - low


def retimer(wave, settle=2):
    """Decision points of both pipelines and the strobe delays, from a FREF ramp against a steady CKV."""
    time = wave["time"]
    half = 0.5 * float(np.max(wave["v(fref)"]))
    fref = crossings(time, wave["v(fref)"], half, "rise")[settle:]
    fref_fall = crossings(time, wave["v(fref)"], half, "fall")
    ckv_rise = crossings(time, wave["v(ckv)"], half, "rise")
    ckv_fall = crossings(time, wave["v(ckv)"], half, "fall")
    period = float(np.median(np.diff(ckv_rise)))
    if fref.size < 8:
        raise ModelError(f"{fref.size} FREF edges are too few for the retimer")
    strobes = {name: crossings(time, wave[f"v({name})"], half, "rise") for name in ("cap_rise", "cap_fall", "ckr")}
    ckr_fall = crossings(time, wave["v(ckr)"], half, "fall")

    def following(edges, after, name):
        index = np.searchsorted(edges, after)
        late = (index >= edges.size) | (edges[np.minimum(index, edges.size - 1)] - after > 4 * period) \
            if edges.size else np.ones(after.size, bool)
        if np.any(late):
            first = float(after[np.argmax(late)])
            raise ModelError(f"the retimer gave no {name} edge within four CKV periods of the FREF edge at "
                             f"{first * 1e9:.3f} ns ({np.count_nonzero(late)} of {after.size} edges)")
        return edges[index]

    cap_rise = following(strobes["cap_rise"], fref, "cap_rise")
    cap_fall = following(strobes["cap_fall"], fref, "cap_fall")
    ckr = following(strobes["ckr"], fref, "CKR")

    # pipeline R: sampled on a rising edge, launched on the falling edge after it
    launch_r = ckv_fall[last_before(ckv_fall, cap_rise)]
    sample_r = ckv_rise[last_before(ckv_rise, launch_r)]
    decision_rise, bracket_rise = decision_point(sample_r - fref, period)

    # pipeline F: sampled on a falling edge, launched on the falling edge a period later
    index_f = last_before(ckv_fall, cap_fall)
    launch_f = ckv_fall[index_f]
    sample_f = ckv_fall[index_f - 1]
    decision_fall, bracket_fall = decision_point(sample_f - fref, period)

    # CKR falls after FREF falls, once a rising edge past the decision point has sampled it
    falls = fref_fall[fref_fall > fref[0]]
    falls = falls[falls < time[-1] - 4 * period]
    sample_low = ckv_rise[np.searchsorted(ckv_rise, falls + decision_rise)]
    ckr_low = following(ckr_fall, falls, "falling CKR")

    return {"period_s": period,
            "decision_rise_s": decision_rise, "decision_rise_bracket_s": bracket_rise,
            "decision_fall_s": decision_fall, "decision_fall_bracket_s": bracket_fall,
            "cap_rise_delay_s": float(np.median(cap_rise - launch_r)),
            "cap_fall_delay_s": float(np.median(cap_fall - launch_f)),
            "ckr_delay_s": float(np.median(ckr - launch_r)),
            "ckr_fall_delay_s": float(np.median(ckr_low - sample_low))}


# ----------------------------------------------------------------------------
#  TDC
# ----------------------------------------------------------------------------


def transitions(code):
    """Level boundaries k (between levels k-1 and k) where a raw code rises and where it falls."""
    code = np.asarray(code, int)
    if code.ndim != 1 or code.size < 4 or np.any((code != 0) & (code != 1)):
        raise ModelError("a TDC code must be a row of 0 and 1 levels")
    rises = np.nonzero((code[:-1] == 0) & (code[1:] == 1))[0] + 1
    falls = np.nonzero((code[:-1] == 1) & (code[1:] == 0))[0] + 1
    return rises, falls


def tdc_thresholds(conversions, period):
    """Offsets and common step of the TDC thresholds.

    Each conversion gives the level boundaries where its code rises and
    falls, and the phases after FREF of the first rising and falling CKV
    edges. Level k reads CKV at FREF + offset + k steps, so an edge seen
    between levels k-1 and k lies near offset + (k - 0.5) steps. Like edges a
    period apart give the step, and each polarity gets its own offset, taken
    within half a period of FREF (a whole period more reads the same codes)."""
    spans = []
    for rises, falls, _, _ in conversions:
        for edges in (rises, falls):
            spans += list(np.diff(edges))
    if not spans:
        raise ModelError("no TDC code shows two like CKV edges, so the step can't be found")
    spans = np.asarray(spans, float)
    if np.ptp(spans) > 2:
        raise ModelError(f"like CKV edges lie {spans.min():.0f} to {spans.max():.0f} levels apart, "
                         "so a code has bubbles")
    step = period / float(np.mean(spans))

    design, times = [], []
    for rises, falls, rise_phase, fall_phase in conversions:
        for edges, phase, column in ((rises, rise_phase, 1), (falls, fall_phase, 2)):
            for order, k in enumerate(edges):
                first = phase + period * np.round(((edges[0] - 0.5) * step - phase) / period)
                row = [k - 0.5, 0.0, 0.0]
                row[column] = 1.0
                design.append(row)
                times.append(first + order * period)
    design, times = np.array(design), np.array(times)
    if not (np.any(design[:, 1]) and np.any(design[:, 2])):
        raise ModelError("the TDC codes show rising or falling CKV edges only")
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    residual = times - design @ solution
    return {"step_s": float(solution[0]), "offset_rise_s": float(solution[1]), "offset_fall_s": float(solution[2]),
            "residual_s": float(np.max(np.abs(residual)))}


SETTLED_FOR_S = 300e-12


def tdc(wave, levels, read_after):
    """TDC thresholds from conversions against a steady CKV."""
    time = wave["time"]
    half = 0.5 * float(np.median(wave["v(vdd)"]))
    fref = crossings(time, wave["v(fref)"], half, "rise")
    ckv_rise = crossings(time, wave["v(ckv)"], half, "rise")
    ckv_fall = crossings(time, wave["v(ckv)"], half, "fall")
    period = float(np.median(np.diff(ckv_rise[-8:])))
    if fref.size == 0:
        raise ModelError("no FREF edge reached the TDC")
    conversions = []
    for start in fref:
        when = start + read_after
        if when > time[-1]:
            raise ModelError("the run ends before the last TDC code is read")
        row = int(np.searchsorted(time, when))
        earlier = int(np.searchsorted(time, when - SETTLED_FOR_S))
        code = np.array([int(wave[f"v(q{k})"][row] > half) for k in range(levels)])
        if any((wave[f"v(q{k})"][earlier] > half) != code[k] for k in range(levels)):
            raise ModelError(f"the TDC code still moved within {SETTLED_FOR_S * 1e12:.0f} ps of its read")
        rises, falls = transitions(code)
        rise_phase = float(ckv_rise[np.searchsorted(ckv_rise, start)] - start)
        fall_phase = float(ckv_fall[np.searchsorted(ckv_fall, start)] - start)
        conversions.append((rises, falls, rise_phase, fall_phase))
    result = tdc_thresholds(conversions, period)
    result["levels"] = levels
    result["edges_seen"] = int(sum(len(r) + len(f) for r, f, _, _ in conversions))
    return result


# ----------------------------------------------------------------------------
#  Oscillator
# ----------------------------------------------------------------------------

BASE = (16, 32, 8)


def code_bits(pvt, acq):
    """PVT and acquisition code bits, least significant first."""
    return np.array([(pvt >> bit) & 1 for bit in range(5)] + [(acq >> bit) & 1 for bit in range(6)], float)


def settings_schedule():
    """Code settings of the oscillator run: (pvt, acq, cells, supply raised).

    The acquisition bits and the tracking cells come first, while the banks
    are settled. The PVT bank leaves a slow tail of some 100 kHz after each
    change, so its bits come last, after the supply step and its return."""
    pvt, acq, cells = BASE
    steps = [(pvt, acq, cells, False)]
    steps += [(pvt, acq ^ (1 << bit), cells, False) for bit in range(6)]
    steps += [(pvt, acq, cells, False), (pvt, acq, 16, False), (pvt, acq, 0, False), (pvt, acq, cells, False)]
    steps += [(pvt, acq, cells, True), (pvt, acq, cells, False)]
    steps += [(pvt ^ (1 << bit), acq, cells, False) for bit in range(5)]
    return steps


def temperature_schedule():
    pvt, acq, cells = BASE
    return [(pvt, acq, cells, False), (pvt, acq, 16, False)]


def window_frequencies(edges, starts, hold, measure):
    """Mean frequency over the last measure seconds of each hold."""
    found = []
    for start in starts:
        chosen = edges[(edges > start + hold - measure) & (edges <= start + hold)]
        found.append(frequency(chosen))
    return np.array(found)


def phase_line(edges, start, stop):
    """Cycle count against time over a window: intercept and frequency."""
    index = np.nonzero((edges > start) & (edges <= stop))[0]
    if index.size < 3:
        raise ModelError("too few edges for a phase line")
    slope, intercept = np.polyfit(edges[index], index.astype(float), 1)
    return intercept, slope


def switch_time(edges, before, after):
    """Time where the phase lines of two settled windows meet, which is the effective time of the change."""
    a1, f1 = phase_line(edges, *before)
    a2, f2 = phase_line(edges, *after)
    if abs(f1 - f2) < 1e-9 * f1:
        raise ModelError("the two windows run at one frequency, so no switch time can be found")
    return (a2 - a1) / (f1 - f2)


def delays(later, earlier, limit):
    """Delay from each earlier edge to the first later edge after it, within limit."""
    index = np.searchsorted(later, earlier)
    keep = index < later.size
    found = later[index[keep]] - earlier[keep]
    return found[found < limit]


def oscillator(wave, schedule, lead, hold, measure, dvdd, driver_edge):
    """Bank coefficients of 1/f^2, supply pushing, clock delays and effective code delays from one run.

    Each setting is compared with the last setting at the base codes and the
    nominal supply before it."""
    time = wave["time"]
    tank = wave["v(outp)"] - wave["v(outn)"]
    rise = crossings(time, tank, 0.0, "rise")
    fall = crossings(time, tank, 0.0, "fall")
    starts = lead - hold + hold * np.arange(len(schedule))
    frequency_hz = window_frequencies(rise, starts, hold, measure)
    inverse = 1 / frequency_hz ** 2

    pvt0, acq0, cells0 = BASE
    is_base = [step[:3] == BASE and not step[3] for step in schedule]
    if not is_base[0]:
        raise ModelError("the oscillator run must start at the base codes")
    base_before = [max(b for b in range(index) if is_base[b]) if index else 0 for index in range(len(schedule))]

    # bank bits, tracking cell and pushing against the base before each setting
    coefficients = np.zeros(11)
    cells_seen = {}
    pushing = None
    switches = {}
    for index, (pvt, acq, cells, raised) in enumerate(schedule):
        if is_base[index]:
            continue
        base = base_before[index]
        changed = code_bits(pvt, acq) - code_bits(pvt0, acq0)
        if raised:
            pushing = (frequency_hz[index] / frequency_hz[base] - 1) / dvdd
            continue
        if cells != cells0:
            cells_seen[cells] = inverse[index]
        else:
            bit = int(np.nonzero(changed)[0][0])
            coefficients[bit] = (inverse[index] - inverse[base]) / changed[bit]
        bank = "trk" if cells != cells0 else ("pvt" if bit < 5 else "acq")
        if base == index - 1 and bank not in switches:
            switches[bank] = index
    if 0 not in cells_seen or 16 not in cells_seen or pushing is None:
        raise ModelError("the oscillator run lacks the tracking settings or the supply step")
    if np.any(coefficients <= 0):
        raise ModelError("a bank bit does not lower the frequency")
    per_cell = (cells_seen[16] - cells_seen[0]) / 16
    raised_index = [i for i, step in enumerate(schedule) if step[3]][0]
    reference = base_before[raised_index]
    constant = inverse[reference] - code_bits(pvt0, acq0) @ coefficients - cells0 * per_cell

    # clock paths at the base codes, at the nominal and at the raised supply
    half = wave["v(vdd)"] / 2
    ckv_rise = crossings(time, wave["v(ckv)"] - half, 0.0, "rise")
    ckv_fall = crossings(time, wave["v(ckv)"] - half, 0.0, "fall")
    ckv2 = np.sort(np.concatenate([crossings(time, wave["v(ckv2)"] - half, 0.0, "rise"),
                                   crossings(time, wave["v(ckv2)"] - half, 0.0, "fall")]))
    clk1g = np.sort(np.concatenate([crossings(time, wave["v(clk1g)"] - half, 0.0, "rise"),
                                    crossings(time, wave["v(clk1g)"] - half, 0.0, "fall")]))
    period = 1 / frequency_hz[reference]

    def path(later, earlier, index):
        start = starts[index] + hold - measure
        chosen = earlier[(earlier > start) & (earlier <= starts[index] + hold)]
        found = delays(later, chosen, period)
        if found.size < 3:
            raise ModelError("a clock path shows too few edges for its delay")
        return float(np.median(found))

    result = {"inverse_square_constant": float(constant), "inverse_square_bits": coefficients.tolist(),
              "inverse_square_cell": float(per_cell), "pushing_per_v": float(pushing),
              "frequency_base_hz": float(frequency_hz[reference]), "frequencies_hz": frequency_hz.tolist()}
    for name, later, earlier in (("ckv_rise", ckv_rise, rise), ("ckv_fall", ckv_fall, fall),
                                 ("ckv2", ckv2, rise), ("clk1g", clk1g, ckv_rise)):
        nominal = path(later, earlier, reference)
        result[f"{name}_delay_s"] = nominal
        result[f"{name}_delay_per_v"] = (path(later, earlier, raised_index) - nominal) / dvdd

    # effective code delays, from the driver input edge to the meeting of the phase lines
    for bank in ("pvt", "acq", "trk"):
        if bank not in switches:
            raise ModelError(f"no setting of the oscillator run changes the {bank} bank alone from the base")
        index = switches[bank]
        before = (starts[index - 1] + hold - measure, starts[index - 1] + hold)
        after = (starts[index] + hold - measure, starts[index] + hold)
        result[f"{bank}_code_delay_s"] = float(switch_time(rise, before, after) - starts[index] - driver_edge)
    return result


def temperature(wave, schedule, lead, hold, measure):
    """Frequency at the base codes and the tracking step at a second temperature."""
    tank = wave["v(outp)"] - wave["v(outn)"]
    rise = crossings(wave["time"], tank, 0.0, "rise")
    frequency_hz = window_frequencies(rise, lead - hold + hold * np.arange(len(schedule)), hold, measure)
    return {"frequency_base_hz": float(frequency_hz[0]),
            "inverse_square_cell": float((1 / frequency_hz[1] ** 2 - 1 / frequency_hz[0] ** 2) / (16 - BASE[2]))}


# ----------------------------------------------------------------------------
#  Counter
# ----------------------------------------------------------------------------


def counter(wave, bits=5):
    """Longest delay from a CKV2 rising edge to a count bit's move."""
    time = wave["time"]
    half = 0.5 * float(np.max(wave["v(ckv2)"]))
    clock = crossings(time, wave["v(ckv2)"], half, "rise")
    period = float(np.median(np.diff(clock)))
    found = []
    for bit in range(bits):
        value = wave[f"v(xcnt.cnt{bit})"]
        moves = np.sort(np.concatenate([crossings(time, value, half, "rise"), crossings(time, value, half, "fall")]))
        moves = moves[moves > clock[1]]
        if moves.size == 0:
            raise ModelError(f"count bit {bit} never moved")
        found.append(moves - clock[last_before(clock, moves)])
    found = np.concatenate(found)
    if np.any(found > 0.5 * period):
        raise ModelError("a count bit moved more than half a CKV2 period after its edge")
    return {"count_delay_s": float(np.max(found))}
