# ============================================================================
#  noise_decks.py         Transistor runs behind the noise estimate
# ============================================================================

import math
import pathlib
import re

import numpy as np

from . import isf
from .isf import NoiseError
from .noise_loop import FREF_HZ

# ----------------------------------------------------------------------------
#  Run plans
# ----------------------------------------------------------------------------

STEP_MAX_S          = 2.5e-12        # 200 steps a period
HELD_POINTS         = 16

KICK_FIRST_S        = 15e-9          # past the oscillator's start-up, whose drift the step fit can't follow
KICK_SPACING_S      = 2.5e-9
KICK_SETTLE_S       = 1.0e-9
KICK_SIGMA_S        = 2.5e-12        # Gaussian kicks, which set no breakpoint
KICK_HALF_S         = 4 * KICK_SIGMA_S   # the kick's extent either side of its peak
KICK_CHARGE_C       = 25e-15
KICKS_PER_NODE      = 12
# (node, phase in periods, charge in units of KICK_CHARGE_C) of the linearity check
DOUBLED             = (("outp", 0.30, 2), ("outn", 0.10, -2), ("outp", 0.80, -2), ("outn", 0.60, 2))
LINEARITY_MAX       = 0.15

NOISE_LOW_HZ        = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)

FREF_AT_S           = 5e-9
KICKBACK_STEP_S     = 10e-12         # 50 steps a period
KICKBACK_FIT_FROM_S = 3e-9
KICKBACK_SETTLE_S   = 1.5e-9
CURRENT_FROM_S      = -0.2e-9        # the reference period of the supply current, from FREF's rise
KICKBACK_STOP_S     = FREF_AT_S + CURRENT_FROM_S + 1 / FREF_HZ + 0.3e-9
TDC_READ_AFTER_S    = 3.0e-9         # the last levels settle 2.25 ns after FREF at ss

TDC_SECOND_AFTER_S  = 10.2e-9        # the second FREF rise, past the kickback window


def tdc_fref_period(frequency_hz):
    """FREF period of the TDC run, so that its second rise lands a quarter of a CKV period off the first.

    One code of 88 levels misses its second like edge when its first edge lies in the last levels of a
    half period, as it did at tt and ff once the bank switches moved the oscillator's frequency. A second
    code half a half period away then shows both."""
    halves = math.ceil(2 * TDC_SECOND_AFTER_S * frequency_hz)
    return (halves + 0.5) / (2 * frequency_hz)


def tdc_stop(frequency_hz):
    return FREF_AT_S + tdc_fref_period(frequency_hz) + TDC_READ_AFTER_S + 0.5e-9

# the tracking-cell steps of the model's oscillator run: fit window before and after each change
GLITCH_BEFORE_S     = 4e-9
GLITCH_AFTER_S      = 9.5e-9
GLITCH_SETTLE_S     = 1.5e-9


def read_wrdata(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such waveform file")
    with path.open() as stream:
        names = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise NoiseError(f"{path}: unreadable number ({error})") from None
    if not names or names[0].lower() != "time" or data.shape[1] != len(names) or data.shape[0] < 8:
        raise NoiseError(f"{path}: not a wrdata file with a time column and named columns")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def read_raw(path):
    """Every plot of a raw file of real vectors, ASCII or binary, as a list of {vector name: values}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such raw file")
    data, plots, at = path.read_bytes(), [], 0
    while at < len(data):
        match = re.compile(rb"\n(Values|Binary):\n").search(data, at)
        if not match:
            raise NoiseError(f"{path}: a plot has no values")
        head = data[at:match.start()].decode(errors="replace")
        names = re.findall(r"(?m)^\t\d+\t(\S+)\t", head)
        sizes = re.search(r"No\. Variables:\s*(\d+)\s+No\. Points:\s*(\d+)", head)
        if not names or not sizes or int(sizes[1]) != len(names) or "complex" in head:
            raise NoiseError(f"{path}: a plot's header is not one of real vectors")
        points, start = int(sizes[2]), match.end()
        if match[1] == b"Binary":
            end = start + 8 * points * len(names)
            if end > len(data):
                raise NoiseError(f"{path}: a plot is cut short")
            numbers = np.frombuffer(data[start:end], dtype="<f8").reshape(points, len(names))
        else:
            end = data.find(b"Title:", start)
            end = len(data) if end < 0 else end
            words = data[start:end].split()
            try:
                numbers = np.array(words, dtype=float).reshape(points, len(names) + 1)[:, 1:]
            except ValueError:
                raise NoiseError(f"{path}: a plot's values could not be read") from None
        plots.append({name: numbers[:, column] for column, name in enumerate(names)})
        at = end
    if not plots:
        raise NoiseError(f"{path}: no plot")
    return plots


# ----------------------------------------------------------------------------
#  Held points and tracking-cell steps from the model's oscillator run
# ----------------------------------------------------------------------------

def analyse_oscillator(wave, quiet_until, cell_changes):
    """Tank voltages at HELD_POINTS points of the period that ends before quiet_until, the oscillator's
    frequency there, and the phase step that each tracking cell leaves when it switches.

    cell_changes lists (time, cells switched) of the run's tracking-cell changes. Each change is fitted
    alone, with the frequency change after it, and its step is bounded by the fitted value plus three
    standard errors."""
    crossing, rising = isf.corrected_crossings(wave["time"], wave["v(outp)"], wave["v(outn)"])
    up = crossing[rising]
    quiet = up[(up > quiet_until - 4e-9) & (up < quiet_until - 0.5e-9)]
    if quiet.size < 4:
        raise NoiseError("too few periods before the first code change")
    period = float(np.median(np.diff(quiet)))
    start = quiet[-2]
    moments = start + period * np.arange(HELD_POINTS) / HELD_POINTS
    held = [{"phase": 2 * math.pi * j / HELD_POINTS,
             "outp": float(np.interp(moment, wave["time"], wave["v(outp)"])),
             "outn": float(np.interp(moment, wave["time"], wave["v(outn)"]))} for j, moment in enumerate(moments)]

    glitch = []
    for moment, cells in cell_changes:
        if cells == 0:
            raise NoiseError("a tracking change of no cell gives no step per cell")
        fit = isf.fit_steps(crossing, rising, moment - GLITCH_BEFORE_S, moment + GLITCH_AFTER_S, [moment],
                            GLITCH_SETTLE_S, drift_order=2, ramps=[moment])
        glitch.append((abs(float(fit["step_s"][0])) + 3 * float(fit["step_sigma_s"][0])) / abs(cells))
    return {"frequency_hz": 1 / period, "reference_s": float(start), "held": held, "trk_glitch_s": glitch}


# ----------------------------------------------------------------------------
#  Kicks
# ----------------------------------------------------------------------------

def kick_plan(reference_s, period_s):
    """(time, node, charge) of each kick, aimed at evenly spread phases of each node."""
    targets = []
    for j in range(KICKS_PER_NODE):
        order = (5 * j) % KICKS_PER_NODE
        targets.append(("outp", (order + 0.25) / KICKS_PER_NODE, 1 if j % 2 == 0 else -1))
        targets.append(("outn", (order + 0.75) / KICKS_PER_NODE, -1 if j % 2 == 0 else 1))
    targets += list(DOUBLED)
    # whole periods between kicks, so that kicks lie at least KICK_SPACING_S apart whatever their phases
    spacing = math.ceil(KICK_SPACING_S / period_s) + 1
    first = math.ceil((KICK_FIRST_S - reference_s) / period_s)
    return [(reference_s + (first + k * spacing + phase) * period_s, node, units * KICK_CHARGE_C)
            for k, (node, phase, units) in enumerate(targets)]


def kick_sources(kicks):
    """One current source a kick, a Gaussian pulse of the kick's charge into its node.

    A piecewise-linear triangle sets breakpoints, and at ff one of them left ngspice a step of 3e-24 s
    ("timestep too small"), so the kicks are smooth and the step control resolves them."""
    lines = []
    for k, (moment, node, charge) in enumerate(kicks):
        peak = charge / (KICK_SIGMA_S * math.sqrt(2 * math.pi))
        lines.append(f"bkick{k} 0 {node} i = {peak:.9e} * exp(-0.5 * (time - {moment:.12e}) * (time - {moment:.12e})"
                     f" / {KICK_SIGMA_S ** 2:.6e})")
    return "\n".join(lines) + "\n"


def analyse_kicks(wave, kicks):
    crossing, rising = isf.corrected_crossings(wave["time"], wave["v(outp)"], wave["v(outn)"])
    rows = []
    moments = [moment for moment, _, _ in kicks]
    for k, (moment, node, charge) in enumerate(kicks):
        start = moments[k - 1] + KICK_SETTLE_S if k else moment - KICK_SPACING_S
        stop = moments[k + 1] - 2 * KICK_HALF_S if k + 1 < len(kicks) else moment + KICK_SPACING_S
        # a kick that lands on a zero crossing moves that crossing too
        fit = isf.fit_steps(crossing, rising, start, stop, [moment], KICK_SETTLE_S, lead_s=KICK_HALF_S)
        period = fit["period_s"]
        rows.append({"node": node, "charge_c": charge, "phase": isf.phase_of(crossing, rising, moment, period),
                     "shift_rad": -2 * math.pi * float(fit["step_s"][0]) / period,
                     "sigma_rad": 2 * math.pi * float(fit["step_sigma_s"][0]) / period})
    result = {}
    worst = 0.0
    for node in ("outp", "outn"):
        single = [row for row in rows if row["node"] == node and abs(row["charge_c"]) < 1.5 * KICK_CHARGE_C]
        double = [row for row in rows if row["node"] == node and abs(row["charge_c"]) >= 1.5 * KICK_CHARGE_C]
        coefficients, covariance, offset = isf.fit_isf([r["phase"] for r in single],
                                                       [r["charge_c"] for r in single],
                                                       [r["shift_rad"] for r in single])
        for row in double:
            predicted = row["charge_c"] * float(isf.isf_at(coefficients, row["phase"])) + offset
            scale = isf.isf_rms(coefficients) * abs(row["charge_c"])
            worst = max(worst, abs(row["shift_rad"] - predicted) / scale)
        result["isf_p" if node == "outp" else "isf_n"] = {"coefficients": coefficients.tolist(),
                                                            "covariance": covariance.tolist()}
        result[f"isf_offset_{node}_rad"] = float(offset)
    if worst > LINEARITY_MAX:
        raise NoiseError(f"kicks of twice the charge miss the ISF by {100 * worst:.0f}% of its rms, so the kicks "
                         "are not small enough to be linear")
    result["isf_linearity"] = worst
    result["kicks"] = rows
    return result


# ----------------------------------------------------------------------------
#  Noise with the tank held
# ----------------------------------------------------------------------------

SENSES = {"pp": "sp", "nn": "sn", "dd": "sd"}


def noise_runs(held, frequency_hz):
    lines = [".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]
    for point in held:
        lines += [f"alter vhp dc = {point['outp']:.6f}", f"alter vhn dc = {point['outn']:.6f}"]
        for sense in SENSES.values():
            for sweep in (f"dec 1 {NOISE_LOW_HZ[0]:g} {NOISE_LOW_HZ[-1]:g} 1", f"lin 1 {frequency_hz:.6e} {frequency_hz:.6e} 1"):
                lines += [f"noise v({sense}) vhp {sweep}", "setplot noise1", "write dco_noise.raw all", "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def checked_total(plot):
    """onoise_spectrum as a PSD, after checking that no source is negative and that the sources add up."""
    sources = {name: values for name, values in plot.items() if name.startswith(("onoise.", "onoise_"))}
    if "onoise_spectrum" not in plot or not sources:
        raise NoiseError("a noise plot has no output spectrum or no sources")
    bad = [name for name, values in sources.items() if not np.all(np.isfinite(values)) or np.any(values < 0)]
    if bad:
        raise NoiseError(f"the kit model gives a negative noise PSD for {bad[0]} (and {len(bad) - 1} more)")
    # a device's total stands beside its generators, which carry a suffix after a dot or an underscore
    devices = set()
    for name in sources:
        for mark in (".", "_"):
            parent = name.rsplit(mark, 1)[0]
            if parent != name and parent in sources:
                devices.add(parent)
    total = plot["onoise_spectrum"] ** 2
    parts = sum(sources[name] ** 2 for name in devices)
    if np.any(np.abs(parts - total) > 0.02 * total):
        raise NoiseError("the noise sources do not add up to the output noise")
    return total


def analyse_noise(plots, held):
    expected = len(held) * len(SENSES) * 2
    if len(plots) != expected:
        raise NoiseError(f"the noise run wrote {len(plots)} plots, not {expected}")
    result, index = [], 0
    for point in held:
        entry = {"phase": point["phase"], "low_hz": list(NOISE_LOW_HZ), "low": {}, "white": {}}
        for key in SENSES:
            low, white = plots[index], plots[index + 1]
            index += 2
            if not np.allclose(low["frequency"], NOISE_LOW_HZ) or white["frequency"].size != 1:
                raise NoiseError("a noise plot is not at the frequencies asked for")
            entry["low"][key] = [float(v) for v in checked_total(low)]
            entry["white"][key] = float(checked_total(white)[0])
        result.append(entry)
    return result


# ----------------------------------------------------------------------------
#  TDC kickback and the reference-rate supply current
# ----------------------------------------------------------------------------

def tdc_instance(netlist):
    """The TDC instance and its output loads, connected by port name."""
    match = re.search(r"(?ims)^\.subckt\s+tdc\s+(.*?)\n(?!\+)", pathlib.Path(netlist).read_text())
    if not match:
        raise NoiseError(f"{netlist} holds no subcircuit tdc")
    ports = match[1].replace("\n+", " ").split()
    known = {"fref": "fref", "ckv": "ckv", "arm": "arm", "vdd": "vdd_tdc", "vss": "0"}
    outputs = [port for port in ports if re.fullmatch(r"q\d+", port)]
    unknown = [port for port in ports if port not in known and port not in outputs]
    if unknown or len(outputs) < 16:
        raise NoiseError(f"the tdc ports {unknown or ports} are not the ones this bench connects")
    lines = ["xtdc " + " ".join(known.get(port, port) for port in ports) + " tdc",
             "* a standard-cell input and its wire on every level"]
    lines += [f"c{port} {port} 0 2f" for port in outputs]
    outputs = sorted(outputs, key=lambda name: int(name[1:]))
    lines += [".control", f"set qnodes = ( {' '.join(outputs)} )", ".endc"]
    return "\n".join(lines) + "\n", outputs


def cycle_averages(time, current, edges):
    """Mean current over each oscillator period between consecutive edges, at the period's middle."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    at_edges = np.interp(edges, time, charge)
    return (edges[1:] + edges[:-1]) / 2, np.diff(at_edges) / np.diff(edges)


def reference_harmonic(middle, average, start):
    """Amplitude of the FREF-rate component of a per-period sequence over one reference period from start."""
    window = (middle >= start) & (middle < start + 1 / FREF_HZ)
    if window.sum() < 10:
        raise NoiseError("too few oscillator periods in the reference period")
    t, value = middle[window], average[window]
    value = value - np.polyval(np.polyfit(t, value, 1), t)
    weights = np.gradient(t)
    return float(abs(2 * FREF_HZ * np.sum(value * weights * np.exp(-2j * math.pi * FREF_HZ * t))))


def analyse_kickback(wave):
    """Phase steps of the tank at FREF's rise and fall, and the reference-rate supply current of the
    TDC, the retimer, div_out and ckv_buf."""
    crossing, rising = isf.corrected_crossings(wave["time"], wave["v(outp)"], wave["v(outn)"])
    events = [FREF_AT_S, FREF_AT_S + 0.5 / FREF_HZ]
    # the oscillator is still settling, so the drift takes a fifth-order polynomial
    fit = isf.fit_steps(crossing, rising, KICKBACK_FIT_FROM_S, KICKBACK_STOP_S, events, KICKBACK_SETTLE_S,
                        drift_order=5)
    bound = np.abs(fit["step_s"]) + 3 * fit["step_sigma_s"]
    up = crossing[rising]
    current = sum(-wave[f"i(v{rail})"] for rail in ("tdc", "ret", "out", "buf"))
    middle, average = cycle_averages(wave["time"], current, up)
    return {"kickback_steps_s": [float(value) for value in bound],
            "kickback_fit": {"steps_s": [float(s) for s in fit["step_s"]],
                             "sigma_s": [float(s) for s in fit["step_sigma_s"]], "residual_s": fit["residual_s"]},
            "reference_current_a": reference_harmonic(middle, average, FREF_AT_S + CURRENT_FROM_S)}


def code_wave(wave, outputs):
    """The TDC run's FREF, CKV and level columns under the names that the TDC fit reads (v(q0) and on)."""
    found = {"time": wave["time"]}
    for name in ("fref", "ckv", *outputs):
        column = wave.get(f"v({name})", wave.get(name))
        if column is None:
            raise NoiseError(f"the kickback run wrote no {name}")
        found[f"v({name})"] = column
    return found


