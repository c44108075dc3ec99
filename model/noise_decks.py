# ============================================================================
#  noise_decks.py         Transistor runs behind the noise estimate
# ============================================================================

import math
import os
import pathlib
import re
import subprocess

import numpy as np

from . import isf
from .isf import NoiseError
from .noise_loop import FREF_HZ

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# ngspice's HSPICE mode expands the kit's device subcircuits about ten times faster
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_4")

# codes held in every run: the middle of the PVT and acquisition banks, eight tracking cells on
CODES = {"pvt": 16, "acq": 32, "trk": 8}
NEVER_S = 1.0
NEVER = {"trk_on": NEVER_S, "trk_off": 2 * NEVER_S}

# ----------------------------------------------------------------------------
#  Run plans
# ----------------------------------------------------------------------------

STEP_MAX_S          = 2.5e-12        # 200 steps a period

TRK_ON_S            = 14e-9
TRK_OFF_S           = 19e-9
TRK_CELLS           = 4
PUSH_AT_S           = 25e-9
PUSH_DV             = 50e-3
STEPS_STOP_S        = 47e-9          # the late pushing window ends 21 ns after the step
HELD_POINTS         = 16

KICK_FIRST_S        = 8e-9
KICK_SPACING_S      = 2.5e-9
KICK_SETTLE_S       = 1.0e-9
KICK_HALF_S         = 5e-12          # a triangle of 10 ps
KICK_CHARGE_C       = 25e-15
KICKS_PER_NODE      = 12
# (node, phase in periods, charge in units of KICK_CHARGE_C) of the linearity check
DOUBLED             = (("outp", 0.30, 2), ("outn", 0.10, -2), ("outp", 0.80, -2), ("outn", 0.60, 2))
LINEARITY_MAX       = 0.15

NOISE_LOW_HZ        = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)

FREF_AT_S           = 5e-9
KICKBACK_STOP_S     = 18.2e-9
KICKBACK_FIT_FROM_S = 3e-9
KICKBACK_SETTLE_S   = 1.5e-9
CODE_READ_S         = (2.5e-9, 3.0e-9)  # after FREF; the code must read the same at both

# ----------------------------------------------------------------------------
#  Running ngspice
# ----------------------------------------------------------------------------

def kit_cells(folder):
    text = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
        if not match:
            raise NoiseError(f"the kit has no {cell}")
        parts.append(match[0])
    (folder / "kit_cells.sp").write_text("\n\n".join(parts) + "\n")


def write_setup(folder, header, netlist, vdd, temp, parameters, control):
    """noise_setup.sp: models, cells and the run's parameters, as every noise deck includes it."""
    lines = [f".include {header}", f".include {netlist}", ".include kit_cells.sp",
             f".temp {temp}", f".param vdd = {vdd}"]
    lines += [f".param {name} = {value:.9g}" for name, value in parameters.items()]
    lines += [f".csparam {name} = {value:.9g}" for name, value in control.items()]
    (folder / "noise_setup.sp").write_text("\n".join(lines) + "\n")


def ngspice(folder, deck, name):
    """Run benches/deck in folder; any error line, a non-zero exit or a missing output voids it."""
    started = os.times()
    done = subprocess.run(["ngspice", "-b", str(BENCHES / deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise NoiseError(f"ngspice run {name} failed (exit {done.returncode}): {bad[:2]}")
    ended = os.times()
    return log, (ended.children_user + ended.children_system) - (started.children_user + started.children_system)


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
#  Tracking step, bank-switch glitch, pushing and the held points
# ----------------------------------------------------------------------------

PUSH_FAST_S = (2e-9, 5e-9)      # windows after the supply step
PUSH_LATE_S = (15e-9, 21e-9)


def fit_pushing(middle, frequency, step_at, dv):
    """Frequency change per volt soon after a supply step and late after it, against the trend before it.

    The bias network first moves the frequency further and then takes part of it back over tens of
    nanoseconds, so the larger of the two stands for every frequency of the supply's ripple and noise.
    """
    before = (middle > step_at - 5e-9) & (middle < step_at - 0.3e-9)
    if before.sum() < 6:
        raise NoiseError("the supply step has too few periods before it")
    trend = np.polyfit(middle[before] - step_at, frequency[before], 1)
    change = (frequency - np.polyval(trend, middle - step_at)) / dv

    def mean_in(window):
        inside = (middle > step_at + window[0]) & (middle < step_at + window[1])
        if inside.sum() < 4:
            raise NoiseError(f"the run ends before {window[1] * 1e9:.0f} ns after the supply step")
        return float(np.mean(change[inside]))

    fast, late = mean_in(PUSH_FAST_S), mean_in(PUSH_LATE_S)
    return {"fast_hz_per_v": fast, "late_hz_per_v": late, "bound_hz_per_v": max(abs(fast), abs(late))}


def analyse_steps(wave):
    crossing, rising = isf.corrected_crossings(wave["time"], wave["v(outp)"], wave["v(outn)"])
    up = crossing[rising]

    quiet = up[(up > TRK_ON_S - 4e-9) & (up < TRK_ON_S - 0.5e-9)]
    if quiet.size < 4:
        raise NoiseError("too few periods before the tracking step")
    period = float(np.median(np.diff(quiet)))
    start = quiet[-2]
    moments = start + period * np.arange(HELD_POINTS) / HELD_POINTS
    held = [{"phase": 2 * math.pi * j / HELD_POINTS,
             "outp": float(np.interp(moment, wave["time"], wave["v(outp)"])),
             "outn": float(np.interp(moment, wave["time"], wave["v(outn)"]))} for j, moment in enumerate(moments)]

    fit = isf.fit_steps(crossing, rising, TRK_ON_S - 4e-9, PUSH_AT_S, [TRK_ON_S, TRK_OFF_S], 1.5e-9,
                        drift_order=2, ramps=[TRK_ON_S, TRK_OFF_S])
    change_on, change_off = -fit["ramp"] / (fit["period_s"] / 2) / period
    if not (change_on < 0 < change_off):
        raise NoiseError(f"switching tracking cells on moved the frequency by {change_on:+.4g} Hz and off by "
                         f"{change_off:+.4g} Hz; on must lower it and off raise it")
    glitch = np.abs(fit["step_s"]) + 3 * fit["step_sigma_s"]

    middle = (up[1:] + up[:-1]) / 2
    pushing = fit_pushing(middle, 1 / np.diff(up), PUSH_AT_S, PUSH_DV)
    return {"frequency_hz": 1 / period, "held": held,
            "trk_step_hz": float((change_off - change_on) / 2 / TRK_CELLS),
            "trk_glitch_s": [float(g) / TRK_CELLS for g in glitch],
            "pushing": pushing}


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
    lines = []
    for k, (moment, node, charge) in enumerate(kicks):
        peak = charge / KICK_HALF_S
        lines.append(f"ikick{k} 0 {node} pwl(0 0 {moment - KICK_HALF_S:.6e} 0 {moment:.6e} {peak:.6e} "
                     f"{moment + KICK_HALF_S:.6e} 0)")
    return "\n".join(lines) + "\n"


def analyse_kicks(wave, kicks):
    crossing, rising = isf.corrected_crossings(wave["time"], wave["v(outp)"], wave["v(outn)"])
    rows = []
    moments = [moment for moment, _, _ in kicks]
    for k, (moment, node, charge) in enumerate(kicks):
        start = moments[k - 1] + KICK_SETTLE_S if k else moment - KICK_SPACING_S
        stop = moments[k + 1] - 2 * KICK_HALF_S if k + 1 < len(kicks) else moment + KICK_SPACING_S
        fit = isf.fit_steps(crossing, rising, start, stop, [moment], KICK_SETTLE_S)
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


def tdc_step(levels, period_s):
    """Mean TDC step from one conversion: the oscillator's period over the levels that one period spans.

    Two adjacent runs of the code make one period whatever CKV's duty cycle. A code that shows a single
    run between two edges gives the half period over its length.
    """
    levels = np.asarray(levels, int)
    changes = np.nonzero(levels[1:] != levels[:-1])[0] + 1
    if changes.size < 2:
        raise NoiseError(f"the TDC code shows {changes.size} CKV edges, too few for its step")
    gaps = np.diff(changes)
    if gaps.min() < 0.5 * gaps.max():
        raise NoiseError(f"the TDC code has bubbles (edges {changes.tolist()})")
    if gaps.size == 1:
        return period_s / 2 / gaps[0]
    return period_s / float(np.mean(gaps[1:] + gaps[:-1]))


def analyse_kickback(wave, code, outputs, vdd):
    crossing, rising = isf.corrected_crossings(wave["time"], wave["v(outp)"], wave["v(outn)"])
    events = [FREF_AT_S, FREF_AT_S + 0.5 / FREF_HZ, FREF_AT_S + 1 / FREF_HZ]
    # the oscillator is still settling, so the drift takes a fifth-order polynomial
    fit = isf.fit_steps(crossing, rising, KICKBACK_FIT_FROM_S, KICKBACK_STOP_S, events, KICKBACK_SETTLE_S,
                        drift_order=5)
    bound = np.abs(fit["step_s"]) + 3 * fit["step_sigma_s"]
    # the first conversion meets a TDC just out of reset, so the larger of the two rising steps is kept
    rise = max(bound[0], bound[2])
    up = crossing[rising]
    period = float(np.median(np.diff(up[up > FREF_AT_S])))

    current = sum(-wave[f"i(v{rail})"] for rail in ("tdc", "ret", "out", "buf"))
    middle, average = cycle_averages(wave["time"], current, up)
    missing = [name for name in outputs if name not in code]
    if missing:
        raise NoiseError(f"the kickback run wrote no {missing[0]}")
    early, late = ([int(np.interp(FREF_AT_S + 1 / FREF_HZ + delay, code["time"], code[name]) > vdd / 2)
                    for name in outputs] for delay in CODE_READ_S)
    if early != late or code["time"][-1] < FREF_AT_S + 1 / FREF_HZ + CODE_READ_S[1]:
        raise NoiseError("the TDC code of the second conversion has not settled by the end of the run")
    levels = late
    return {"kickback_steps_s": [float(rise), float(bound[1])],
            "kickback_fit": {"steps_s": [float(s) for s in fit["step_s"]],
                             "sigma_s": [float(s) for s in fit["step_sigma_s"]], "residual_s": fit["residual_s"]},
            "reference_current_a": reference_harmonic(middle, average, FREF_AT_S - 0.2e-9),
            "tdc_step_s": float(tdc_step(levels, period)), "tdc_code": "".join(map(str, levels))}


# ----------------------------------------------------------------------------
#  All runs at one corner
# ----------------------------------------------------------------------------

def measure(folder, header, netlist, corner, vdd, temp):
    """Runs the four noise decks in folder at the corner and returns what estimate() needs."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    kit_cells(folder)
    measured = {"corner": corner, "vdd": float(vdd), "temp": float(temp), "codes": dict(CODES), "cpu_s": {}}

    def run(deck, name, parameters, control):
        write_setup(folder, header, netlist, vdd, temp, {**CODES, **parameters}, control)
        _, seconds = ngspice(folder, deck, name)
        measured["cpu_s"][name] = round(seconds, 1)

    run("dco_steps.sp", "dco_steps", {"trk_on": TRK_ON_S, "trk_off": TRK_OFF_S, "push_at": PUSH_AT_S,
                                      "push_dv": PUSH_DV}, {"tmax": STEP_MAX_S, "stop": STEPS_STOP_S})
    steps = analyse_steps(read_wrdata(folder / "dco_steps.txt"))
    measured.update(steps)
    measured["bank_glitch_s"] = max(steps["trk_glitch_s"])

    period = 1 / steps["frequency_hz"]
    wave = read_wrdata(folder / "dco_steps.txt")
    crossing, rising = isf.corrected_crossings(wave["time"], wave["v(outp)"], wave["v(outn)"])
    reference = float(crossing[rising][crossing[rising] < TRK_ON_S - 1e-9][-1])
    kicks = kick_plan(reference, period)
    (folder / "isf_kicks.sp").write_text(kick_sources(kicks))
    stop = kicks[-1][0] + KICK_SPACING_S + 0.1e-9
    run("isf.sp", "isf", NEVER, {"tmax": STEP_MAX_S, "stop": stop})
    measured.update(analyse_kicks(read_wrdata(folder / "isf.txt"), kicks))

    (folder / "dco_noise_runs.sp").write_text(noise_runs(steps["held"], steps["frequency_hz"]))
    (folder / "dco_noise.raw").unlink(missing_ok=True)
    run("dco_noise.sp", "dco_noise", NEVER, {})
    measured["held"] = analyse_noise(read_raw(folder / "dco_noise.raw"), steps["held"])

    instance, outputs = tdc_instance(netlist)
    (folder / "kickback_tdc.sp").write_text(instance)
    run("kickback.sp", "kickback", {**NEVER, "fref_at": FREF_AT_S},
        {"tmax": 4 * STEP_MAX_S, "stop": KICKBACK_STOP_S})
    measured.update(analyse_kickback(read_wrdata(folder / "kickback.txt"), read_wrdata(folder / "kickback_q.txt"),
                                     outputs, vdd))
    return measured
