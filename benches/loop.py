# ============================================================================
#  loop.py                Closed transistor loop in tracking
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, crossings, frequency, print_figure, read_wrdata  # noqa: E402
from phase import high_low  # noqa: E402

FREF_HZ       = 100e6
FCW           = 20 + 6554 / 65536     # 2.010 GHz, a fractional channel
RESET_CYCLES  = 2
SETTLE_CYCLES = 2                     # tracking cycles before the phase step
TRACK_CYCLES  = 40
STEP_S        = 50e-12                # reference phase step that starts the run
FIRST_EDGE_S  = 3e-9
MAX_STEP_S    = 10e-12                # 50 steps a period; the preset search uses the same
TRACK_CENTRE  = 8.0
CHECK_STOP_S  = 27e-9                 # whole-deck preset check, codes held
TDC_READ_S    = 3.5e-9                # TDC codes are read this long after their FREF edge
CHECK_FROM_S  = 15e-9                 # the bias networks settle within about 15 ns of start-up
SWEEP_LEAD_S  = 20e-9                 # the first setting of a sweep is held this much longer

RTL = ["tdc_decode", "phase_detect", "loop_filter", "dsm2", "sequencer", "knipl_logic"]
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_4"]
DOMAINS = ["dco", "buf", "div", "tdc", "cnt", "out"]


class LoopError(RuntimeError):
    pass


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


# ----------------------------------------------------------------------------
#  Running ngspice
# ----------------------------------------------------------------------------

def ngspice(deck, folder, name):
    """Run one deck in folder, return its log. Any error line voids the run."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise LoopError(f"ngspice run {name} failed (exit {done.returncode}): {bad[:2]}")
    return log


def kit_cells(folder):
    """The standard cells that the bench's drivers use, copied out of the kit's netlist."""
    text = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
        if not match:
            raise LoopError(f"the kit has no {cell}")
        parts.append(match[0])
    (folder / "kit_cells.sp").write_text("\n\n".join(parts) + "\n")
    return "kit_cells.sp"


# ----------------------------------------------------------------------------
#  Preset search: tank frequency against the codes
# ----------------------------------------------------------------------------

def code_bits(value, width):
    if not 0 <= value < 1 << width:
        raise LoopError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def thermometer(cells):
    return [int(bit < cells) for bit in range(15, -1, -1)]


def includes(setup):
    """The corner's models and the cells. A stand-in, where a development run names one, comes first, because
    ngspice keeps the first definition of a subcircuit."""
    return [f".include {setup['header']}", *(f".include {path}" for path in setup.get("stand_ins", [])),
            f".include {setup['netlist']}"]


def sweep_deck(setup, settings, window_s):
    """One transient stepping through (pvt, acq, trk cells) settings, each held for window_s."""
    lines = [f"* preset search, {len(settings)} settings", *includes(setup),
             "vdd vdd 0 {vdd}",
             "xcoil outp outn vdd coil",
             "xdco outp outn " + " ".join(bus("pvt", 5) + bus("acq", 6) + bus("trk", 16)) + " vdd 0 dco",
             "xbuf outp outn ckv vdd 0 ckv_buf",
             "xcml outp outn ckv2 vdd 0 div_cml",
             "* retimer, tdc and div_out clock inputs plus wire, lumped",
             "cl_ckv ckv 0 60f",
             "* counter clock and lsb inputs plus wire, lumped",
             "cl_ckv2 ckv2 0 30f"]
    names = bus("pvt", 5) + bus("acq", 6) + bus("trk", 16)
    levels = {name: [] for name in names}
    for pvt, acq, cells in settings:
        for name, bit in zip(names, code_bits(pvt, 5) + code_bits(acq, 6) + thermometer(cells)):
            levels[name].append(bit)
    for name in names:
        points = []
        for index, bit in enumerate(levels[name]):
            start = SWEEP_LEAD_S + index * window_s
            points += [f"{start + 20e-12 if index else 0:.6g} {{{bit}*vdd}}", f"{start + window_s:.6g} {{{bit}*vdd}}"]
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    stop = SWEEP_LEAD_S + len(settings) * window_s
    lines += [".ic v(outp)={vdd+0.3} v(outn)={vdd-0.3}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {MAX_STEP_S:.4g} {stop:.6g}", "wrdata sweep.txt v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(setup, settings, window_s, name):
    ngspice(sweep_deck(setup, settings, window_s), setup["folder"], name)
    wave = read_wrdata(setup["folder"] / "sweep.txt")
    edges = crossings(wave["time"], wave["v(outp)"] - wave["v(outn)"], 0.0, "rise")
    found = []
    for index in range(len(settings)):
        start, stop = SWEEP_LEAD_S + index * window_s, SWEEP_LEAD_S + (index + 1) * window_s
        # the first 40% of each window lets the amplitude settle after the step
        window = edges[(edges > start + 0.4 * (stop - start)) & (edges < stop)]
        found.append(frequency(window))
    return np.array(found)


def inverse_square_fit(settings, found_hz):
    """1/f^2 is linear in the switched capacitance, so fit it to the codes: coefficients for (1, pvt, acq)."""
    design = np.array([[1.0, pvt, acq] for pvt, acq, _ in settings])
    return np.linalg.lstsq(design, 1 / np.asarray(found_hz) ** 2, rcond=None)[0]


def find_presets(setup, target_hz):
    """PVT and acquisition codes near the target, and the tracking integrator that meets it."""
    corners = [(0, 32, 8), (31, 32, 8), (16, 0, 8), (16, 63, 8), (16, 32, 8)]
    coarse_hz = sweep(setup, corners, 4e-9, "sweep_coarse")
    base, per_pvt, per_acq = inverse_square_fit(corners, coarse_hz)
    goal = 1 / target_hz ** 2
    pvt = int(np.clip(np.round((goal - base - 32 * per_acq) / per_pvt), 0, 31))
    estimate = int(np.clip(np.round((goal - base - pvt * per_pvt) / per_acq), 1, 62))

    presets = fine_presets(setup, pvt, estimate)
    return choose(recentred(setup, presets, target_hz), target_hz)


def fine_presets(setup, pvt, estimate):
    """The tracking step at an acquisition code, and the band centres of its neighbours."""
    others = [code for code in range(estimate - 2, estimate + 3) if 0 <= code <= 63 and code != estimate]
    fine = [(pvt, estimate, 4), (pvt, estimate, 12)] + [(pvt, code, 8) for code in others]
    fine_hz = sweep(setup, fine, 10e-9, "sweep_fine")
    trk_hz = (fine_hz[0] - fine_hz[1]) / 8
    if trk_hz <= 0:
        raise LoopError(f"the tracking bank moves the wrong way: {fine_hz[0]:.6g} Hz at 4 cells, {fine_hz[1]:.6g} at 12")
    return {"pvt": pvt, "choices": [estimate, *others], "centre_hz": np.array([fine_hz[:2].mean(), *fine_hz[2:]]),
            "trk_hz": trk_hz, "deck_shift_hz": setup.get("deck_shift_hz", 0.0)}


def recentred(setup, presets, target_hz):
    """Sweeps again around a better estimate once, where the target lies beyond the swept band centres."""
    centre_hz = presets["centre_hz"] + presets["deck_shift_hz"]
    if centre_hz.min() < target_hz < centre_hz.max():
        return presets
    slope_hz = np.polyfit(presets["choices"], centre_hz, 1)[0]
    if slope_hz >= 0:
        raise LoopError("the acquisition bank moves the wrong way in the preset search")
    estimate = presets["choices"][0] + (target_hz - centre_hz[0]) / slope_hz
    return fine_presets(setup, presets["pvt"], int(np.clip(np.round(estimate), 1, 62)))


def choose(presets, target_hz):
    """The acquisition code whose band centre, moved by the whole deck's shift, lies nearest the target."""
    centre_hz = presets["centre_hz"] + presets["deck_shift_hz"]
    best = int(np.argmin(np.abs(centre_hz - target_hz)))
    presets["acq"] = presets["choices"][best]
    presets["cells"] = TRACK_CENTRE + (centre_hz[best] - target_hz) / presets["trk_hz"]
    if not 2.0 <= presets["cells"] <= 14.0:
        raise LoopError(f"the preset search left {presets['cells']:.2f} tracking cells "
                        f"(PVT {presets['pvt']}, acquisition {presets['acq']})")
    return presets


# ----------------------------------------------------------------------------
#  The closed loop
# ----------------------------------------------------------------------------

def fref_edges():
    """Rising FREF edge times: reset, the preset start, a few settled cycles, then the phase step and 40 cycles."""
    step_at = RESET_CYCLES + 1 + SETTLE_CYCLES
    count = step_at + TRACK_CYCLES + 4           # the logic trails by up to three cycles
    return np.array([FIRST_EDGE_S + n / FREF_HZ + (STEP_S if n >= step_at else 0.0) for n in range(count)]), step_at


def fref_source(edges):
    """FREF as a PWL with 100 ps edges and 50% duty, into the bench's standard-cell buffer."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 50e-12:.6e} 0", f"{edge + 50e-12:.6e} {{vdd}}",
                   f"{edge + 0.5 / FREF_HZ - 50e-12:.6e} {{vdd}}", f"{edge + 0.5 / FREF_HZ + 50e-12:.6e} 0"]
    return "vfref fref_pad 0 pwl(" + " ".join(points) + ")"


def loop_deck(setup, edges, stop_s, cosim_args=None, held=None):
    """The corner's whole transistor deck. The logic runs in the cosimulation, or, for the preset check, the codes
    are held at the levels in held."""
    vdd = setup["vdd"]
    codes = bus("pvt", 5) + bus("acq", 6) + bus("trk", 16)
    words = bus("q", 88) + bus("count_rise", 6) + bus("count_fall", 6)
    top_ports = ["fref", *codes, "arm", "en", *bus("q", 88), *bus("count_rise", 6), *bus("count_fall", 6),
                 "ckr", "ckv32", "clk_core", *(f"vdd_{domain}" for domain in DOMAINS), "0"]
    lines = [f"* closed transistor loop at {setup['corner']}",
             *includes(setup),
             f".include {ROOT / 'spice/knipl_top.sp'}", f".include {kit_cells(setup['folder'])}",
             "",
             "* block supplies, split to read each block's power",
             *(f"v{domain} vdd_{domain} 0 {{vdd}}" for domain in DOMAINS),
             "* bench supply for the reference and code drivers",
             "vbench vbench 0 {vdd}",
             "",
             "xtop " + " ".join(top_ports) + " knipl_top",
             "",
             "* reference through a standard-cell buffer",
             fref_source(edges),
             "xfref fref_pad 0 0 vbench vbench fref sky130_fd_sc_hd__buf_4",
             "",
             "* logic inputs, standard-cell gate loads",
             *(f"cg_{word} {word} 0 2f" for word in words),
             "cg_ckr ckr 0 50f",
             "cg_ckv32 ckv32 0 5f",
             "* on-chip clock net",
             "cl_core clk_core 0 0.5p",
             "",
             "* the logic's output cells, driven with the complement of the logic's level",
             *(f"xdrv_{name} l_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1" for name in [*codes, "arm", "en"])]
    if cosim_args:
        lines += [f".model to_logic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f}",
                  f".model from_logic dac_bridge out_low={vdd:.4f} out_high=0 t_rise=40p t_fall=40p",
                  "aword [ckr " + " ".join(words) + "] [d_ckr " + " ".join(f"d_{word}" for word in words) + "] to_logic",
                  f".model logic d_cosim simulation=\"ivlng\" sim_args=[{cosim_args}]",
                  "alogic [d_ckr " + " ".join(f"d_{word}" for word in words) + "] ["
                  + " ".join(f"d_{code}" for code in codes) + " d_arm d_en d_gear1 d_gear0 "
                  + " ".join(f"d_{name}" for name in bus("phase_error", 16)) + "] logic",
                  "acode [" + " ".join(f"d_{code}" for code in codes) + " d_arm d_en] ["
                  + " ".join(f"l_{code}" for code in codes) + " l_arm l_en] from_logic"]
    else:
        lines += [f"vl_{name} l_{name} 0 {{{1 - held[name]}*vdd}}" for name in [*codes, "arm", "en"]]
    saved = "v(fref) v(xtop.outp) v(xtop.outn) v(ckr) " + " ".join(f"v{domain}#branch" for domain in DOMAINS)
    if held:
        saved += " " + " ".join(f"v({word})" for word in bus("q", 88))
    lines += ["",
              ".ic v(xtop.outp)={vdd+0.3} v(xtop.outn)={vdd-0.3}",
              ".options bypass=1 klu",
              ".control",
              "set num_threads=1",
              # ngspice cuts trtol to 1 once an XSPICE device is present, which nearly triples the time points,
              # while the preset decks have none and keep the default of 7
              "set xtrtol=7",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {saved}",
              f"tran {MAX_STEP_S:.4g} {stop_s:.6g}",
              f"wrdata loop.txt {saved}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def check_preset(setup, presets, target_hz):
    """The whole deck with the codes held at the presets, because ngspice's integration error depends on the
    time steps that the other blocks' edges force, so the tank runs faster here than alone."""
    cells = int(round(presets["cells"]))
    held = dict(zip(bus("pvt", 5) + bus("acq", 6) + bus("trk", 16),
                    code_bits(presets["pvt"], 5) + code_bits(presets["acq"], 6) + thermometer(cells)))
    # the core clock runs as in the loop, since its edges also move the time steps and so the tank
    held |= {"arm": 1, "en": 1}
    edges = FIRST_EDGE_S + np.arange(3) / FREF_HZ
    ngspice(loop_deck(setup, edges, CHECK_STOP_S, held=held), setup["folder"], "check")
    wave = read_wrdata(setup["folder"] / "loop.txt")
    ckv = crossings(wave["time"], wave["v(xtop.outp)"] - wave["v(xtop.outn)"], 0.0, "rise")
    found_hz = frequency(ckv[ckv > CHECK_FROM_S])
    alone_hz = target_hz + presets["trk_hz"] * (presets["cells"] - cells)
    presets["deck_shift_hz"] = setup["deck_shift_hz"] = found_hz - alone_hz
    times = tdc_times(wave, edges, setup["vdd"])
    presets = choose(recentred(setup, presets, target_hz), target_hz)
    presets["tdc_high"], presets["tdc_low"] = times
    return presets


def tdc_times(wave, edges, vdd):
    """Mean TDC high and low times in steps, from the codes of the conversions after the first. The CKV duty is
    50%, so a time that no code shows is taken equal to the other."""
    high, low = [], []
    for edge in edges[1:]:
        row = int(np.searchsorted(wave["time"], edge + TDC_READ_S))
        if row >= wave["time"].size:
            continue
        high_steps, low_steps = high_low([int(wave[f"v(q{k})"][row] > vdd / 2) for k in range(88)])
        high += [] if high_steps is None else [high_steps]
        low += [] if low_steps is None else [low_steps]
    if not high and not low:
        raise LoopError("the TDC codes of the preset check show no complete high or low time")
    return float(np.mean(high or low)), float(np.mean(low or high))


# ----------------------------------------------------------------------------
#  What the run shows
# ----------------------------------------------------------------------------

def read_cosim_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: the logic wrote no log")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise LoopError(f"{path}: the logic logged no cycle")
    names = lines[0]
    for column in ("time_ps", "gear", "phase_error", "trk", "check_fail"):
        if column not in names:
            raise LoopError(f"{path}: no column {column}")
    try:
        rows = np.array([[int(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise LoopError(f"{path}: unreadable line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise LoopError(f"{path}: rows do not match the header")
    return {name: rows[:, column] for column, name in enumerate(names)}


def waveform_phase(fref_edges, ckv_edges):
    """Oscillator phase in periods at each reference edge, counted from the first oscillator edge."""
    if np.any(np.diff(ckv_edges) <= 0) or np.any(np.diff(fref_edges) <= 0):
        raise LoopError("edges are not in time order")
    index = np.searchsorted(ckv_edges, fref_edges) - 1
    if np.any(index < 0) or np.any(index + 1 >= ckv_edges.size):
        raise LoopError("a reference edge lies outside the oscillator's edges")
    fraction = (fref_edges - ckv_edges[index]) / (ckv_edges[index + 1] - ckv_edges[index])
    return index + fraction


def aligned_lag(logic_error, wave_error):
    """Cycles by which the logic's word trails the waveform, and the mismatch at that lag."""
    best = None
    for lag in range(0, 4):
        size = min(logic_error.size - lag, wave_error.size)
        difference = logic_error[lag:lag + size] - wave_error[:size]
        spread = np.max(np.abs(difference - np.median(difference)))
        if best is None or spread < best[1]:
            best = (lag, spread, np.median(difference))
    return best


def largest_error(phase_error, first, count):
    """Largest magnitude of the phase error over count cycles from first."""
    window = np.asarray(phase_error)[first:first + count]
    if window.size != count:
        raise LoopError(f"only {window.size} of {count} cycles were logged")
    return float(np.max(np.abs(window)))


def correction_gain(phase_error, frequency_hz, lag):
    """Slope of the oscillator's frequency against the phase error lag cycles before, in units of alpha * fref."""
    error = phase_error[:phase_error.size - lag]
    change = frequency_hz[lag:lag + error.size] - np.mean(frequency_hz[lag:lag + error.size])
    if np.ptp(error) == 0:
        raise LoopError("the phase error never moved, so the correction's sign can't be seen")
    slope = np.polyfit(error, change, 1)[0]
    return slope / (3 / 64 * FREF_HZ)


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def setup_from_environment():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        setup = {"folder": folder, "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                 "corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as missing:
        raise LoopError(f"run under signoff: {missing} is not set") from None
    folder.mkdir(parents=True, exist_ok=True)
    return setup


def compile_logic(folder):
    sources = [ROOT / "rtl" / f"{name}.sv" for name in RTL] + [ROOT / "benches/cosim/knipl_cosim.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "knipl_cosim.vvp"), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed: {done.stderr.strip()[:300]}")


def analyse(setup, presets, edges, step_at):
    vdd, period_s = setup["vdd"], 1 / (FCW * FREF_HZ)
    wave = read_wrdata(setup["folder"] / "loop.txt")
    log = read_cosim_log(setup["folder"] / "cosim.log")
    time = wave["time"]

    fref = crossings(time, wave["v(fref)"], vdd / 2, "rise")
    ckv = crossings(time, wave["v(xtop.outp)"] - wave["v(xtop.outn)"], 0.0, "rise")
    if fref.size != edges.size:
        raise LoopError(f"{fref.size} reference edges reached the blocks, {edges.size} were sent")
    phase = waveform_phase(fref, ckv)

    # tracking rows of the logic's log, each tied to the reference edge before it
    tracking = np.nonzero(log["gear"] == 3)[0]
    if tracking.size < TRACK_CYCLES + SETTLE_CYCLES:
        raise LoopError(f"the logic spent {tracking.size} cycles in tracking, fewer than {TRACK_CYCLES + SETTLE_CYCLES}")
    row_edge = np.searchsorted(fref, log["time_ps"][tracking] * 1e-12) - 1
    first = row_edge[0]
    logic_error = log["phase_error"][tracking] / 1024.0

    # the waveform's own phase error, with the reference phase advancing by FCW from the restart
    wave_error = phase[first] + (np.arange(fref.size) - first) * FCW - phase
    wave_error = wave_error[first:]
    lag, spread, offset = aligned_lag(logic_error, wave_error)
    wave_error = wave_error + offset

    # count: the oscillator advances by FCW every reference cycle
    counts = np.diff(np.searchsorted(ckv, fref))[first:]
    count_errors = int(np.count_nonzero((counts != int(FCW)) & (counts != int(FCW) + 1)))
    count_errors += int(np.count_nonzero(np.abs(wave_error - np.median(wave_error)) > 0.25))

    # correction sign, end to end: the frequency that follows a phase error
    frequency_hz = np.diff(phase) / np.diff(fref)
    after = step_at - first
    gain = correction_gain(wave_error[after:-4], frequency_hz[first + after:], 3)

    # figures of the last ten tracking cycles after the step
    phase_error_ps = largest_error(logic_error, after + TRACK_CYCLES - 10 + lag, 10) * period_s * 1e12

    start_error_ps = np.max(np.abs(logic_error[after + lag:after + lag + 3])) * period_s * 1e12
    start_hz = np.mean(frequency_hz[first:first + SETTLE_CYCLES]) - FCW * FREF_HZ
    stop_s, start_s = fref[after + first + TRACK_CYCLES], fref[step_at]
    inside = (time >= start_s) & (time <= stop_s)
    power = {domain: -np.mean(wave[f"v{domain}#branch"][inside]) * vdd * 1e3 for domain in DOMAINS}

    print_figure("phase_error_ps", phase_error_ps)
    print_figure("power_mw", sum(power.values()))
    for domain, value in power.items():
        print_figure(f"power_{domain}_mw", value)
    print_figure("start_phase_error_ps", start_error_ps)
    print_figure("start_frequency_error_khz", start_hz / 1e3)
    print_figure("word_mismatch_ps", spread * period_s * 1e12)
    print_figure("word_lag_cycles", lag)
    print_figure("correction_gain", gain)
    print_figure("count_errors", count_errors)
    print_figure("preset_pvt", presets["pvt"])
    print_figure("preset_acq", presets["acq"])
    print_figure("preset_cells", presets["cells"])
    print_figure("trk_step_khz", presets["trk_hz"] / 1e3)
    print_figure("deck_shift_khz", presets["deck_shift_hz"] / 1e3)

    failures = []
    if count_errors:
        failures.append(f"the oscillator count missed FCW in {count_errors} cycles")
    if gain < 0.25:
        failures.append(f"the correction has the wrong sign or no effect (gain {gain:.2f} of alpha fref)")
    if spread * period_s > 30e-12:
        failures.append(f"the logic's phase word strays {spread * period_s * 1e12:.1f} ps from the waveform's")
    if failures:
        raise LoopError("; ".join(failures))


def run(setup):
    compile_logic(setup["folder"])
    presets = check_preset(setup, find_presets(setup, FCW * FREF_HZ), FCW * FREF_HZ)
    edges, step_at = fref_edges()
    args = ", ".join(f'"{word}"' for word in ["knipl_cosim.vvp", f"+fcw={FCW:.8f}", "+preset_en=1",
                                               f"+preset_pvt={presets['pvt']}", f"+preset_acq={presets['acq']}",
                                               f"+preset_trk={presets['cells']:.4f}",
                                               f"+reset_cycles={RESET_CYCLES}",
                                               f"+preset_high={presets['tdc_high']:.3f}",
                                               f"+preset_low={presets['tdc_low']:.3f}", "+log:cosim.log"])
    ngspice(loop_deck(setup, edges, edges[-1] + 2e-9, cosim_args=args), setup["folder"], "loop")
    analyse(setup, presets, edges, step_at)


def main():
    run(setup_from_environment())


if __name__ == "__main__":
    try:
        main()
    except (LoopError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
