#!/usr/bin/env python3
# ============================================================================
#  loop.py                Closed transistor loop with a phase step
# ============================================================================

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))

import loopwave  # noqa: E402
from loop_response import INTEGRAL_LATENCY, PROPORTIONAL_LATENCY  # noqa: E402
from measure import MeasureError, crossings, print_figure, read_wrdata  # noqa: E402
from phase import high_low  # noqa: E402

# ----------------------------------------------------------------------------
#  Run plan
# ----------------------------------------------------------------------------

FREF_HZ          = 100e6
FCW              = 20 + 6554 / 65536      # 2.010 GHz, a fractional channel
FIRST_EDGE_S     = 3e-9
RESET_CYCLES     = 2                      # CKR edges with the logic in reset
WARMUP_CYCLES    = 20                     # reset release to the first word that the loop acts on
LOCK_CYCLES      = 2                      # cycles from that word to the phase step
RUN_CYCLES       = 10                     # cycles from the loop's first word that the figures cover
TAIL_CYCLES      = 5                      # cycles run past the window, as the logic logs a word six rows late
STEP_TDC_STEPS   = 6                      # the phase step, in TDC steps at the corner
MAX_STEP_S       = 10e-12
TRACK_CENTRE     = 8.0
START_WINDOW_HZ  = 50e3
PRESET_CHECKS    = 3
CHECK_STOP_S     = 31e-9
CHECK_CODES      = 5                      # TDC codes that the preset check reads, from the second FREF edge
CHECK_FROM_S     = 19e-9                  # the tank settles within about 100 kHz by 15 ns (ss), 50 kHz by 19 ns
TDC_READ_S       = 3.5e-9                 # a TDC code is read this long after its FREF edge
SWEEP_LEAD_S     = 15e-9
SWEEP_DRIFT_HZ   = 200e3                  # settled sweep windows move under 70 kHz between halves
WORD_LAGS        = range(1, 9)
SETTLED_S        = 2e-12                  # CKV's delay from the tank at the restart against its later median

# Bank codes for FREF edge n change at the loop clock PROPORTIONAL_LATENCY
# cycles after its capture, on the falling CKR edge (flow/loop_response.py
# follows the RTL). After a preset start the FCW strap crosses into the loop
# clock, the normaliser commits its gains, and the restart word and the five
# stale words behind it pass the integrator, so the loop first acts on the
# word WARMUP_CYCLES edges after the reset's release.
CODE_LATENCY     = PROPORTIONAL_LATENCY

KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_4"]
DOMAINS   = ["dco", "buf", "div", "tdc", "cnt", "out", "frefb", "code"]
CODE_BANKS = {"pvt": 5, "acq": 6, "trk": 16}
BIAS_NODES = ["mir", "fb", "ref", "tg", "vr", "vb"]


class LoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Netlist and logic ports
# ----------------------------------------------------------------------------

def subckt_ports(path, name):
    """Ports of a subcircuit, continuation lines included."""
    lines = pathlib.Path(path).read_text().split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise LoopError(f"{path} has no subcircuit {name}")


def logic_ports(path):
    """(direction, name, width) of each port of the co-simulation wrapper, in order."""
    text = pathlib.Path(path).read_text()
    start = text.find("module knipl_cosim")
    end = text.find(");", start)
    if start < 0 or end < 0:
        raise LoopError(f"{path} has no module knipl_cosim")
    ports = []
    for match in re.finditer(r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text[start:end]):
        direction, high, low, name = match.groups()
        ports.append((direction, name, 1 if high is None else int(high) - int(low) + 1))
    if not ports:
        raise LoopError(f"{path}: no ports found in knipl_cosim")
    return ports


def levels_of(ports):
    return sum(1 for port in ports if re.fullmatch(r"q\d+", port))


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width - 1, -1, -1)]


def logic_nodes(ports, top_ports):
    """Analog nodes behind each bit of the wrapper's ports, most significant first. The TDC word is split
    over ports q_* of at most 32 bits, which together hold q(N-1) down to q0."""
    levels = levels_of(top_ports)
    inputs, outputs = [], []
    q_bits = bus("q", levels)
    for direction, name, width in ports:
        if direction == "input" and name.startswith("q_"):
            nodes, q_bits = q_bits[:width], q_bits[width:]
            if len(nodes) != width:
                raise LoopError(f"the logic takes more TDC levels than the {levels} of the TDC")
        else:
            nodes = [name] if width == 1 else bus(name, width)
        (inputs if direction == "input" else outputs).append(nodes)
    if q_bits:
        raise LoopError(f"the logic takes {levels - len(q_bits)} TDC levels and the TDC has {levels}")
    missing = [node for nodes in inputs for node in nodes if node not in top_ports]
    if missing:
        raise LoopError(f"the logic's inputs {missing[:4]} have no node in knipl_top")
    return [node for nodes in inputs for node in nodes], [node for nodes in outputs for node in nodes]


def driven_lines(top_ports):
    """Code and control lines that the logic drives through the code drivers."""
    names = [node for bank, width in CODE_BANKS.items() for node in bus(bank, width)] + ["arm", "en"]
    missing = [name for name in names if name not in top_ports]
    if missing:
        raise LoopError(f"knipl_top lacks the code lines {missing[:4]}")
    return names


def design_coefficients(path=ROOT / "rtl/regs.sv"):
    """Tracking alpha and rho from the reset values of the logic's gain registers: alpha in 2^-8, and rho
    alpha shifted right by the integral shift."""
    text = pathlib.Path(path).read_text()
    values = {}
    for name in ["alpha", "integral_shift"]:
        found = set(re.findall(rf"^\s*{name}\s*<=\s*\d+'d(\d+)\s*;", text, re.M))
        if len(found) != 1:
            raise LoopError(f"{path} has {len(found)} reset values of {name}, so the designed gain is unknown")
        values[name] = int(found.pop())
    alpha = values["alpha"] / 256
    return alpha, alpha * 2.0 ** -values["integral_shift"]


# ----------------------------------------------------------------------------
#  Deck files
# ----------------------------------------------------------------------------

def ngspice(folder, deck, name):
    """Run a deck in folder; any error line voids the run."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise LoopError(f"ngspice run {name} failed (exit {done.returncode}): {bad[:2]}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    print(f"{name}: {minutes:.1f} CPU minutes", file=sys.stderr)
    return log


def kit_cells(folder):
    text = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
        if not match:
            raise LoopError(f"the kit has no {cell}")
        parts.append(match[0])
    (folder / "kit_cells.sp").write_text("\n\n".join(parts) + "\n")


def write_corner(setup, prefix, extra=()):
    """Models, cells, kit cells and the top level, in the order that the deck needs them."""
    kit_cells(setup["folder"])
    lines = [f".include {setup['header']}", *(f".include {path}" for path in extra),
             f".include {setup['netlist']}", f".include {ROOT / 'spice/knipl_top.sp'}", ".include kit_cells.sp"]
    (setup["folder"] / f"{prefix}_corner.sp").write_text("\n".join(lines) + "\n")


def write_params(folder, prefix, values):
    lines = [f".param {name:<10} = {value:.6g}" for name, value in values.items()]
    (folder / f"{prefix}_param.sp").write_text("\n".join(lines) + "\n")


def bias_voltages(log, nodes=BIAS_NODES):
    """Node voltages of the oscillator's bias from the printed operating point. A point that needed gmin
    or source stepping is refused, since at ff the stepping ends on a bias state that is no solution."""
    if re.search(r"stepping|no convergence|singular", log, re.I):
        raise LoopError("the oscillator's bias point needed stepping, so it can't seed the decks")
    values = {}
    for node in nodes:
        match = re.search(rf"^\s*v\(xdco\.{node}\)\s*=\s*(\S+)\s*$", log, re.M)
        if not match:
            raise LoopError(f"the bias point printed no voltage of node {node}")
        try:
            values[node] = float(match[1])
        except ValueError:
            raise LoopError(f"the bias point printed {match[1]!r} for node {node}") from None
    return values


def bias_start(setup):
    """Seed the sweep and loop decks with the bias of the oscillator alone. In the whole deck at ff the
    operating point fails, and true gmin stepping leaves the bias reference in a false high-current state
    that takes 40 ns to relax; held as initial conditions, the bias starts where the circuit settles."""
    folder = setup["folder"]
    values = bias_voltages(ngspice(folder, ROOT / "benches/loop_bias.sp", "bias"))
    for prefix, path in (("sweep", "xdco"), ("loop", "xtop.xdco")):
        held = " ".join(f"v({path}.{node})={value:.6g}" for node, value in values.items())
        (folder / f"{prefix}_bias.sp").write_text(f".ic {held}\n")
    return values


def fref_source(edges, node="fref_pad"):
    """FREF as a PWL with 100 ps edges and 50% duty."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 50e-12:.6e} 0", f"{edge + 50e-12:.6e} {{vdd}}",
                   f"{edge + 0.5 / FREF_HZ - 50e-12:.6e} {{vdd}}", f"{edge + 0.5 / FREF_HZ + 50e-12:.6e} 0"]
    return f"vfref {node} 0 pwl(" + "\n+ ".join(" ".join(points[k:k + 8]) for k in range(0, len(points), 8)) + ")\n"


def top_instance(top_ports):
    """knipl_top with every port on the node of its own name, and the loads of the logic's inputs."""
    nodes = ["0" if port == "vss" else port for port in top_ports]
    lines = ["xtop " + " ".join(nodes) + " knipl_top", "", "* logic inputs, standard-cell gate loads"]
    lines += [f"cg_{port} {port} 0 2f" for port in top_ports if re.fullmatch(r"q\d+|count_(rise|fall)\d+", port)]
    lines += ["cg_ckr ckr 0 50f", "cg_ckv32 ckv32 0 5f"]
    return "\n".join(lines) + "\n"


def code_drivers(lines):
    return [f"xdrv_{name} l_{name} 0 0 vdd_code vdd_code {name} sky130_fd_sc_hd__inv_1" for name in lines]


def logic_cosim(top_ports, ports, vdd, sim_args):
    """d_cosim with the logic, bridged from and to the analog nodes."""
    inputs, outputs = logic_nodes(ports, top_ports)
    lines = driven_lines(top_ports)
    missing = [line for line in lines if line not in outputs]
    if missing:
        raise LoopError(f"the logic drives none of {missing[:4]}")
    text = code_drivers(lines) + [
        f".model to_logic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f}",
        f".model from_logic dac_bridge out_low={vdd:.4f} out_high=0 t_rise=40p t_fall=40p",
        "alogic_in [" + " ".join(inputs) + "] [" + " ".join(f"d_{node}" for node in inputs) + "] to_logic",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[{sim_args}]",
        "alogic [" + " ".join(f"d_{node}" for node in inputs) + "] [" + " ".join(f"d_{node}" for node in outputs)
        + "] logic",
        "alogic_out [" + " ".join(f"d_{line}" for line in lines) + "] [" + " ".join(f"l_{line}" for line in lines)
        + "] from_logic"]
    return "\n".join(text) + "\n"


def logic_held(top_ports, levels):
    """The code drivers with their inputs held, for a check without the logic."""
    lines = driven_lines(top_ports)
    text = code_drivers(lines) + [f"vl_{line} l_{line} 0 {{{1 - levels[line]}*vdd}}" for line in lines]
    return "\n".join(text) + "\n"


def code_levels(pvt, acq, cells):
    levels = {}
    for bank, value in (("pvt", pvt), ("acq", acq)):
        width = CODE_BANKS[bank]
        if not 0 <= value < 1 << width:
            raise LoopError(f"{bank} code {value} does not fit {width} bits")
        levels |= {f"{bank}{bit}": (value >> bit) & 1 for bit in range(width)}
    if not 0 <= cells <= CODE_BANKS["trk"]:
        raise LoopError(f"{cells} tracking cells do not fit the bank")
    levels |= {f"trk{bit}": int(bit < cells) for bit in range(CODE_BANKS["trk"])}
    return levels


# ----------------------------------------------------------------------------
#  Edges from the waveform
# ----------------------------------------------------------------------------

def tank_edges(wave, prefix="xtop."):
    """Rising zero crossings of the tank's differential voltage."""
    return crossings(wave["time"], wave[f"v({prefix}outp)"] - wave[f"v({prefix}outn)"], 0.0, "rise")


def fref_edges(wave, vdd):
    return crossings(wave["time"], wave["v(fref)"], vdd / 2, "rise")


def fitted_frequency(edges):
    """Frequency from a least-squares line through the edge times."""
    edges = np.asarray(edges, float)
    if edges.size < 4:
        raise LoopError(f"{edges.size} edges are too few for a frequency")
    return 1.0 / np.polyfit(np.arange(edges.size), edges, 1)[0]


def tdc_times(wave, edges, vdd, levels):
    """Mean TDC high and low times in steps, from the codes read after each FREF edge but the first. Both
    must be seen, since CKV's duty at the TDC is not 50% (53% at ff, 45% at ss)."""
    high, low = [], []
    for edge in edges[1:]:
        row = int(np.searchsorted(wave["time"], edge + TDC_READ_S))
        if row >= wave["time"].size:
            continue
        high_steps, low_steps = high_low([int(wave[f"v(q{k})"][row] > vdd / 2) for k in range(levels)])
        high += [] if high_steps is None else [high_steps]
        low += [] if low_steps is None else [low_steps]
    if not high or not low:
        raise LoopError(f"the TDC codes of the preset check show {len(high)} complete high and {len(low)} "
                        "complete low times, and both are needed")
    return float(np.mean(high)), float(np.mean(low))


def check_timing():
    """FREF edges and stop time of a preset check: the frequency window, and CHECK_CODES TDC codes."""
    edges = FIRST_EDGE_S + np.arange(CHECK_CODES + 1) / FREF_HZ
    return edges, max(CHECK_STOP_S, edges[-1] + TDC_READ_S + 0.5e-9)


# ----------------------------------------------------------------------------
#  Preset search
# ----------------------------------------------------------------------------

def sweep(setup, settings, window_s, name, push_v=0.0):
    """Tank frequency at each (pvt, acq, cells) setting, each held for window_s in one run of the
    oscillator deck, with the code drivers and block loads of the loop. With push_v, the supply of the
    last setting is raised by that much."""
    folder = setup["folder"]
    top_ports = setup["top_ports"]
    lines = driven_lines(top_ports)
    sources = []
    for line in lines:
        points = []
        for index, setting in enumerate(settings):
            bit = code_levels(*setting)[line] if line not in ("arm", "en") else 1
            start = SWEEP_LEAD_S + index * window_s
            points += [f"{start + 20e-12 if index else 0:.6g} {{{1 - bit}*vdd}}", f"{start + window_s:.6g} {{{1 - bit}*vdd}}"]
        sources.append(f"vl_{line} l_{line} 0 pwl({' '.join(points)})")
    text = code_drivers([line for line in lines if line not in ("arm", "en")]) + [
        source for source, line in zip(sources, lines) if line not in ("arm", "en")]
    (folder / "sweep_codes.sp").write_text("\n".join(text) + "\n")
    stop = SWEEP_LEAD_S + len(settings) * window_s
    push_at = stop - window_s if push_v else stop
    write_params(folder, "sweep", {"max_step": MAX_STEP_S, "stop": stop, "push_at": push_at, "push_step": push_v})
    (folder / "sweep_fref.sp").write_text(fref_source(FIRST_EDGE_S + np.arange(int(stop * FREF_HZ) + 1) / FREF_HZ))
    ngspice(folder, ROOT / "benches/loop_sweep.sp", name)
    wave = read_wrdata(folder / "sweep.txt")
    edges = tank_edges(wave, "")
    found = []
    for index in range(len(settings)):
        start, stop = SWEEP_LEAD_S + index * window_s, SWEEP_LEAD_S + (index + 1) * window_s
        # the first 40% of each window lets the amplitude settle after the step
        found.append(window_frequency(edges, start + 0.4 * (stop - start), stop))
    return np.array(found), wave


def window_frequency(edges, start_s, stop_s):
    """Frequency of the edges in a sweep window. Where each half holds enough edges, halves that differ
    by more than SWEEP_DRIFT_HZ show an oscillator still starting up, and the window is refused."""
    edges = np.asarray(edges, float)
    middle = (start_s + stop_s) / 2
    halves = [edges[(edges > start_s) & (edges < middle)], edges[(edges > middle) & (edges < stop_s)]]
    if min(half.size for half in halves) >= 4:
        drift = fitted_frequency(halves[1]) - fitted_frequency(halves[0])
        if abs(drift) > SWEEP_DRIFT_HZ:
            raise LoopError(f"the tank moved {drift / 1e3:+.0f} kHz within the sweep window from "
                            f"{start_s * 1e9:.1f} to {stop_s * 1e9:.1f} ns, so it had not settled")
    return fitted_frequency(edges[(edges > start_s) & (edges < stop_s)])


def inverse_square_fit(settings, found_hz):
    """1/f^2 is linear in the switched capacitance: coefficients for (1, pvt, acq)."""
    design = np.array([[1.0, pvt, acq] for pvt, acq, _ in settings])
    return np.linalg.lstsq(design, 1 / np.asarray(found_hz) ** 2, rcond=None)[0]


def coarse_codes(setup, target_hz):
    settings = [(0, 32, 8), (31, 32, 8), (16, 0, 8), (16, 63, 8), (16, 32, 8)]
    found_hz, _ = sweep(setup, settings, 4e-9, "sweep_coarse")
    return coarse_codes_from(settings, found_hz, target_hz)


def coarse_codes_from(settings, found_hz, target_hz):
    """PVT code nearest the target with the acquisition bank centred, and the acquisition code there."""
    base, per_pvt, per_acq = inverse_square_fit(settings, found_hz)
    goal = 1 / target_hz ** 2
    pvt = int(np.clip(np.round((goal - base - 32 * per_acq) / per_pvt), 0, 31))
    acq = int(np.clip(np.round((goal - base - pvt * per_pvt) / per_acq), 2, 61))
    return pvt, acq


def fine_sweep(setup, pvt, acq):
    """Tracking step at one acquisition code, and the band centres of its neighbours."""
    others = [code for code in (acq - 1, acq + 1) if 0 <= code <= 63]
    settings = [(pvt, acq, 4), (pvt, acq, 12)] + [(pvt, code, 8) for code in others]
    found_hz, wave = sweep(setup, settings, 8e-9, "sweep_fine")
    step_hz = (found_hz[0] - found_hz[1]) / 8
    if step_hz <= 0:
        raise LoopError(f"the tracking bank moves the wrong way: {found_hz[0]:.6g} Hz at 4 cells, {found_hz[1]:.6g} at 12")
    centres = dict(zip([acq, *others], [found_hz[:2].mean(), *found_hz[2:]]))
    return {"pvt": pvt, "centres_hz": centres, "trk_hz": step_hz, "sweep": (settings, found_hz, wave)}


def choose(search, target_hz, shift_hz):
    """Acquisition code whose band centre, moved by the whole deck's shift, lies nearest the target, and the
    fractional tracking cells that meet it."""
    codes = sorted(search["centres_hz"])
    centres = np.array([search["centres_hz"][code] for code in codes]) + shift_hz
    best = int(np.argmin(np.abs(centres - target_hz)))
    cells = TRACK_CENTRE + (centres[best] - target_hz) / search["trk_hz"]
    return codes[best], cells


def check_deck(setup, pvt, acq, cells):
    """The whole loop deck with the codes held, the core clock running as in the loop: the frequency up to
    CHECK_STOP_S and the TDC's high and low times."""
    folder = setup["folder"]
    held = code_levels(pvt, acq, cells) | {"arm": 1, "en": 1}
    (folder / "loop_logic.sp").write_text(logic_held(setup["top_ports"], held))
    edges, stop = check_timing()
    (folder / "loop_fref.sp").write_text(fref_source(edges))
    write_params(folder, "loop", {"max_step": MAX_STEP_S, "stop": stop})
    (folder / "check.sp").write_text(with_tdc_levels((ROOT / "benches/loop.sp").read_text(), setup["top_ports"]))
    ngspice(folder, folder / "check.sp", "check")
    levels = levels_of(setup["top_ports"])
    wave = read_wrdata(folder / "loop.txt")
    edges_tank = tank_edges(wave)
    found_hz = settled_frequency(edges_tank, CHECK_FROM_S, CHECK_STOP_S)
    high, low = tdc_times(wave, fref_edges(wave, setup["vdd"]), setup["vdd"], levels)
    return found_hz, high, low


def with_tdc_levels(deck, top_ports, output="loop.txt"):
    """A deck that also saves every TDC level and writes it to output."""
    codes = " ".join(f"v(q{k})" for k in range(levels_of(top_ports)))
    for line in (f"wrdata {output} ", "save "):
        if deck.count(f"\n{line}") != 1:
            raise LoopError(f"the deck has no single line starting '{line.strip()}', so the TDC levels can't be saved")
    return deck.replace(f"\nwrdata {output} ", f"\nwrdata {output} {codes} ").replace("\nsave ", f"\nsave {codes} ")


def settled_frequency(edges, start_s, stop_s):
    """Frequency of the edges between two times, where both halves of that window agree within the start
    window; else the oscillator was still starting up."""
    edges = np.asarray(edges, float)
    middle = (start_s + stop_s) / 2
    first = fitted_frequency(edges[(edges > start_s) & (edges < middle)])
    second = fitted_frequency(edges[(edges > middle) & (edges < stop_s)])
    if abs(second - first) > START_WINDOW_HZ:
        raise LoopError(f"the oscillator still moved {(second - first) / 1e3:+.0f} kHz between {start_s * 1e9:.0f} "
                        f"and {stop_s * 1e9:.0f} ns after start-up, so its preset can't be checked")
    return fitted_frequency(edges[(edges > start_s) & (edges < stop_s)])


def find_presets(setup, target_hz):
    """Codes from the oscillator deck, then whole-deck checks until the deck's frequency at the chosen codes
    is the one predicted within START_WINDOW_HZ."""
    pvt, acq = coarse_codes(setup, target_hz)
    search = fine_sweep(setup, pvt, acq)
    if not min(search["centres_hz"].values()) < target_hz < max(search["centres_hz"].values()):
        search = fine_sweep(setup, pvt, int(np.clip(choose(search, target_hz, 0.0)[0], 2, 61)))

    # A check of codes already checked would repeat the same deck, so its result is taken again.
    shift_hz, history, checked = 0.0, [], {}
    for attempt in range(PRESET_CHECKS):
        acq, cells = choose(search, target_hz, shift_hz)
        if not 2.0 <= cells <= 14.0:
            raise LoopError(f"the preset search left {cells:.2f} tracking cells (PVT {pvt}, acquisition {acq})")
        held = int(round(cells))
        predicted_hz = target_hz + (cells - held) * search["trk_hz"]
        if (acq, held) not in checked:
            checked[(acq, held)] = check_deck(setup, pvt, acq, held)
        found_hz, high, low = checked[(acq, held)]
        miss_hz = found_hz - predicted_hz
        history.append((acq, held, miss_hz))
        if abs(miss_hz) <= START_WINDOW_HZ:
            return {"pvt": pvt, "acq": acq, "cells": cells, "trk_hz": search["trk_hz"], "tdc_high": high,
                    "tdc_low": low, "start_error_hz": miss_hz, "deck_shift_hz": shift_hz + miss_hz,
                    "checks": len(checked), "check_hz": found_hz}
        shift_hz += miss_hz
    raise LoopError("the whole deck missed the preset's frequency after "
                    + ", ".join(f"acq {a} cells {c}: {m / 1e3:+.0f} kHz" for a, c, m in history)
                    + f"; the window is {START_WINDOW_HZ / 1e3:.0f} kHz")


# ----------------------------------------------------------------------------
#  The closed loop
# ----------------------------------------------------------------------------

def reference_edges(step_s, cycles=RUN_CYCLES):
    """FREF edge times with the phase step, and the index of the first late edge. The logic's reset ends at
    the CKR edge after FREF edge RESET_CYCLES - 1, and the loop acts first on about edge RESET_CYCLES - 1 +
    WARMUP_CYCLES, which the analysis finds again from the logic's log."""
    start = RESET_CYCLES - 1 + WARMUP_CYCLES
    step_at = start + LOCK_CYCLES
    count = start + cycles + TAIL_CYCLES + 2
    edges = FIRST_EDGE_S + np.arange(count) / FREF_HZ + np.where(np.arange(count) >= step_at, step_s, 0.0)
    return edges, step_at


def compile_logic(folder):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches/cosim/knipl_cosim.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "knipl_cosim.vvp"), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise LoopError(f"iverilog failed: {done.stderr.strip()[:300]}")


def cosim_args(presets, log):
    words = ["knipl_cosim.vvp", f"+fcw={FCW:.8f}", "+preset_en=1", f"+preset_pvt={presets['pvt']}",
             f"+preset_acq={presets['acq']}", f"+preset_trk={presets['cells']:.4f}", f"+reset_cycles={RESET_CYCLES}",
             f"+preset_high={presets['tdc_high']:.3f}", f"+preset_low={presets['tdc_low']:.3f}", f"+log:{log}"]
    return ", ".join(f'"{word}"' for word in words)


def run_loop(setup, presets, edges, deck=ROOT / "benches/loop.sp", prefix="loop", params=None, save_tdc=False):
    """The closed run of a deck, with the logic co-simulated; params adds to the deck's .param lines, and
    save_tdc keeps every TDC level in the waveform."""
    folder = setup["folder"]
    if save_tdc:
        saving = folder / f"{prefix}_tdc_levels.sp"
        saving.write_text(with_tdc_levels(pathlib.Path(deck).read_text(), setup["top_ports"], f"{prefix}.txt"))
        deck = saving
    (folder / f"{prefix}_logic.sp").write_text(
        logic_cosim(setup["top_ports"], setup["logic_ports"], setup["vdd"], cosim_args(presets, "cosim.log")))
    (folder / f"{prefix}_fref.sp").write_text(fref_source(edges))
    write_params(folder, prefix, {"max_step": MAX_STEP_S} | (params or {}) | {"stop": edges[-1] + 3e-9})
    ngspice(folder, deck, prefix)
    return read_wrdata(folder / f"{prefix}.txt")


def read_cosim_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: the logic wrote no log")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise LoopError(f"{path}: the logic logged no cycle")
    names = lines[0]
    for column in ("time_ps", "gear", "phase_error", "check_fail", "held", "restart"):
        if column not in names:
            raise LoopError(f"{path}: no column {column}")
    # Icarus prints x or z for a value still unknown as the logic leaves reset. Such a row is kept, marked
    # unknown, and a tracking row that is unknown fails the run.
    if any(len(line) != len(names) for line in lines[1:]):
        raise LoopError(f"{path}: rows do not match the header")
    unknown = np.array([[word.lower() in ("x", "z") for word in line] for line in lines[1:]])
    try:
        rows = np.array([[0 if word.lower() in ("x", "z") else int(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise LoopError(f"{path}: unreadable line ({error})") from None
    log = {name: rows[:, column] for column, name in enumerate(names)}
    log["unknown"] = np.any(unknown, axis=1)
    return log


def tracking_words(log, fref):
    """The logic's rows from its first tracking row on: the phase-error words in periods (NaN where the
    word is held), the FREF edge that the first row follows, the count-check flags, the row of the restart
    word and the row of the first word after it that the loop acts on."""
    tracking = np.nonzero(log["gear"] == 3)[0]
    if tracking.size < 3 or np.any(np.diff(tracking) != 1):
        raise LoopError("the logic did not stay in tracking from its start")
    first = tracking[0]
    edge = int(np.searchsorted(fref, log["time_ps"][first] * 1e-12)) - 1
    if edge < 0:
        raise LoopError("the logic's first tracking row lies before the first FREF edge")
    rows = slice(first, None)
    if np.any(log["unknown"][rows]):
        raise LoopError(f"the logic logged an unknown value in tracking, row {first + np.argmax(log['unknown'][rows])}")
    held = log["held"][rows].astype(bool)
    restarts = np.nonzero(log["restart"][rows])[0]
    if restarts.size == 0:
        raise LoopError("the logic logged no restart word in tracking")
    acting = np.nonzero(~held[restarts[0]:])[0]
    if acting.size == 0:
        raise LoopError("no word after the restart was valid")
    words = np.where(held, np.nan, log["phase_error"][rows] / 1024.0)
    return {"words": words, "edge": edge, "failed": log["check_fail"][rows].astype(bool),
            "restart_row": int(restarts[0]), "start_row": int(restarts[0] + acting[0]),
            "restarts": int(restarts.size)}


def code_landing(wave, fref, vdd, edges):
    """Share of the reference period from each of the given FREF edges to the falling CKR edge, where the
    loop clock moves the codes; the median over the edges."""
    falls = crossings(wave["time"], wave["v(ckr)"], vdd / 2, "fall")
    index = np.searchsorted(falls, fref[edges])
    if np.any(index >= falls.size):
        raise LoopError("a FREF edge of the window has no falling CKR edge after it")
    shares = (falls[index] - fref[edges]) / (fref[edges + 1] - fref[edges])
    if np.any(shares >= 1.0):
        raise LoopError("CKR missed a falling edge in a cycle of the window")
    return float(np.median(shares))


def buffer_delay(tank, ckv, times):
    """Delay from the tank's rising zero crossing to the CKV edge that follows it, at the given times."""
    before = np.searchsorted(tank, ckv) - 1
    kept = before >= 0
    return np.interp(times, ckv[kept], ckv[kept] - tank[before[kept]])


def loop_figures(wave, log, vdd, step_at, cycles, alpha, rho, code_latency, tank_prefix="xtop.",
                 integral_latency=INTEGRAL_LATENCY):
    """Figures of a closed run: phase error, counts, word agreement and correction."""
    fref = fref_edges(wave, vdd)
    tank = tank_edges(wave, tank_prefix)
    ckv = crossings(wave["time"], wave[f"v({tank_prefix}ckv)"], vdd / 2, "rise")
    logged = tracking_words(log, fref)
    words, first_edge, failed = logged["words"], logged["edge"], logged["failed"]

    # the lag of the logic's word, found against the waveform's error from any start
    word = np.full(fref.size, np.nan)
    shown = min(words.size, fref.size - first_edge)
    word[first_edge:first_edge + shown] = words[:shown]
    # The word is held to CKV's edges, which the TDC measures, and the figures come from the tank's.
    measured = loopwave.phase_error(fref, ckv, FCW, 0)
    lag, _, _ = loopwave.word_agreement(word, measured, WORD_LAGS)
    restart = first_edge + logged["restart_row"] - lag
    start = first_edge + logged["start_row"] - lag
    if restart < 0:
        raise LoopError(f"the logic's restart word falls on edge {restart}, before the first FREF edge")
    if step_at - start < LOCK_CYCLES:
        raise LoopError(f"the loop first acted on the word of edge {start}, fewer than {LOCK_CYCLES} cycles "
                        f"before the step on {step_at}")
    if start + cycles >= fref.size:
        raise LoopError(f"{fref.size} FREF edges, the window needs {start + cycles + 1}")
    window = slice(start, start + cycles + 1)

    # The logic holds CKV, so a buffer still settling at the restart moves the tank against it. A restart
    # whose delay lies further from the later ones' median than 2 ps and twice their scatter fails.
    delay = buffer_delay(tank, ckv, fref[restart:window.stop])
    settling_s = float(delay[0] - np.median(delay))
    scatter_s = float(np.max(np.abs(delay[1:] - np.median(delay))))
    if abs(settling_s) > max(SETTLED_S, 2 * scatter_s):
        raise LoopError(f"CKV's delay from the tank moved {settling_s * 1e12:+.1f} ps after the restart, "
                        f"over twice its later scatter of {scatter_s * 1e12:.1f} ps, so the run started before "
                        "the buffer settled")

    # error from the restart, as the logic's reference phase runs, and the word over the window
    error = loopwave.phase_error(fref, tank, FCW, restart)
    period_s = 1 / (FCW * FREF_HZ)
    inside = np.full(fref.size, np.nan)
    last = min(first_edge + shown, window.stop + lag)
    inside[window.start + lag:last] = word[window.start + lag:last]
    _, spread, offset = loopwave.word_agreement(inside, loopwave.phase_error(fref, ckv, FCW, restart), [lag])
    shared = int(np.count_nonzero(np.isfinite(inside)))

    # the word of edge k checks the cycle that ends on it, and is logged lag rows later
    counts = loopwave.cycle_counts(fref[window], tank)
    rows = np.arange(start + 1, start + cycles + 1) + lag - first_edge
    if rows[-1] >= failed.size:
        raise LoopError(f"the logic logged the count check of {max(failed.size - rows[0], 0)} of the {cycles} "
                        "cycles")
    flags = failed[rows]
    landing = code_landing(wave, fref, vdd, np.arange(window.start, window.stop - 1))
    frequency_hz = loopwave.cycle_frequency(fref[window], tank)
    return {
        "fref": fref, "tank": tank, "error": error, "restart": restart, "window": window, "lag": lag,
        "period_s": period_s, "word_spread_s": spread * period_s, "word_offset_s": offset * period_s,
        "word_cycles": shared, "landing": landing, "restarts": logged["restarts"],
        "count_errors": loopwave.count_errors(counts, FCW, flags),
        "check_failures": int(np.count_nonzero(flags)),
        "correction_gain": loopwave.correction_gain(error[window.start:window.start + cycles], frequency_hz, alpha,
                                                    rho, code_latency, FREF_HZ, landing, integral_latency),
        "start_frequency_hz": float(np.mean(frequency_hz[:step_at - start])) - FCW * FREF_HZ,
        "buffer_settling_s": settling_s,
        "buffer_scatter_s": scatter_s,
    }


def supply_power(wave, vdd, start_s, stop_s):
    """Mean supply power of each domain in mW between two times."""
    inside = (wave["time"] >= start_s) & (wave["time"] <= stop_s)
    if np.count_nonzero(inside) < 10:
        raise LoopError("too few samples in the power window")
    power = {}
    for domain in DOMAINS:
        current = wave[f"v{domain}#branch"]
        # time-weighted mean, since the steps are uneven
        time = wave["time"][inside]
        power[domain] = -np.trapezoid(current[inside], time) / (time[-1] - time[0]) * vdd * 1e3
    return power


def logic_power_mw(folder):
    """The logic's power at typical activity from its synthesised netlist (flow/timing.py)."""
    script = ROOT / "flow/timing.py"
    if not script.is_file():
        raise LoopError("flow/timing.py is not in this tree, so the logic's power is unknown")
    done = subprocess.run([sys.executable, str(script), "--out", str(folder / "timing")], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / "timing.log").write_text(done.stdout + done.stderr)
    match = re.search(r"^timing\.power_mw = (\S+)", done.stdout, re.M)
    if done.returncode != 0 or not match:
        raise LoopError(f"flow/timing.py printed no power (exit {done.returncode})")
    return float(match[1])


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def setup_from_environment():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        setup = {"folder": folder, "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                 "corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                 "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise LoopError(f"run under signoff: {missing} is not set") from None
    folder.mkdir(parents=True, exist_ok=True)
    setup["top_ports"] = subckt_ports(ROOT / "spice/knipl_top.sp", "knipl_top")
    setup["logic_ports"] = logic_ports(ROOT / "benches/cosim/knipl_cosim.sv")
    return setup


def cpu_minutes():
    """CPU time of this script and every run that it started."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def print_presets(presets):
    print_figure("preset_pvt", presets["pvt"])
    print_figure("preset_acq", presets["acq"])
    print_figure("preset_cells", presets["cells"])
    print_figure("preset_checks", presets["checks"])
    print_figure("start_check_error_khz", presets["start_error_hz"] / 1e3)
    print_figure("deck_shift_khz", presets["deck_shift_hz"] / 1e3)
    print_figure("trk_step_khz", presets["trk_hz"] / 1e3)
    print_figure("tdc_period_steps", presets["tdc_high"] + presets["tdc_low"])


def run(setup, cycles=RUN_CYCLES, step_steps=STEP_TDC_STEPS, step_ps=None, save_tdc=False):
    """Presets, the closed run and its figures."""
    started = time.time()
    alpha, rho = design_coefficients()
    compile_logic(setup["folder"])
    write_corner(setup, "loop")
    bias_start(setup)
    (setup["folder"] / "loop_top.sp").write_text(top_instance(setup["top_ports"]))

    presets = find_presets(setup, FCW * FREF_HZ)
    print_presets(presets)
    tdc_step_s = 1 / (FCW * FREF_HZ) / (presets["tdc_high"] + presets["tdc_low"])
    step_s = step_ps * 1e-12 if step_ps else np.ceil(step_steps * tdc_step_s * 1e12) * 1e-12
    print_figure("tdc_step_ps", tdc_step_s * 1e12)
    print_figure("phase_step_ps", step_s * 1e12)
    print(f"presets: {(time.time() - started) / 60:.1f} minutes", file=sys.stderr)

    edges, step_at = reference_edges(step_s, cycles)
    wave = run_loop(setup, presets, edges, save_tdc=save_tdc)
    log = read_cosim_log(setup["folder"] / "cosim.log")
    figures = loop_figures(wave, log, setup["vdd"], step_at, cycles, alpha, rho, CODE_LATENCY)
    return presets, step_s, step_at, wave, figures


def report_figures(setup, step_at, figures, settle_cycles, model=None):
    """Print a closed run's figures; return the failures that void it. model, where given, takes the
    window's FREF edge times and the index of the step among them, and returns the model's phase error at
    each of those edges in periods, counted from the same restart."""
    period_s = figures["period_s"]
    error_s = figures["error"] * period_s
    window = figures["window"]
    response = loopwave.step_response(figures["error"][window], step_at - window.start) * period_s
    print_figure("count_errors", figures["count_errors"])
    print_figure("check_failures", figures["check_failures"])
    print_figure("correction_gain", figures["correction_gain"])
    print_figure("word_mismatch_ps", figures["word_spread_s"] * 1e12)
    print_figure("word_lag_cycles", figures["lag"])
    print_figure("word_cycles", figures["word_cycles"])
    print_figure("code_landing", figures["landing"])
    print_figure("logic_restarts", figures["restarts"])
    print_figure("start_frequency_error_khz", figures["start_frequency_hz"] / 1e3)
    print_figure("buffer_settling_ps", figures["buffer_settling_s"] * 1e12)
    print_figure("buffer_scatter_ps", figures["buffer_scatter_s"] * 1e12)
    print_figure("step_response_max_ps", float(np.max(np.abs(response))) * 1e12)
    if window.stop - window.start > settle_cycles + 1:
        print_figure("phase_error_ps",
                     loopwave.largest_error(error_s, window.stop - settle_cycles, settle_cycles) * 1e12)
    for index in range(window.start, window.stop):
        print(f"edge {index:3d}  phase error {error_s[index] * 1e12:8.2f} ps", file=sys.stderr)

    if model is not None:
        model_error = model(figures["fref"][window], step_at - window.start)
        print_figure("step_mismatch_pct",
                     loopwave.step_mismatch_pct(model_error, figures["error"][window], step_at - window.start))

    failures = []
    step_s = period_s / setup["tdc_period_steps"]
    if figures["word_spread_s"] > step_s:
        failures.append(f"the logic's word strays {figures['word_spread_s'] * 1e12:.1f} ps from the waveform, "
                        f"more than one TDC step ({step_s * 1e12:.1f} ps)")
    return failures


def bench(setup, cycles=RUN_CYCLES, step_ps=None, save_tdc=False, model=True):
    """The whole bench on a setup: presets, the closed run, its figures and power. With model, the
    edge-by-edge model takes the same step at the corner from its own block runs, and step_mismatch_pct
    compares the two; without it that figure is not printed, and its row fails."""
    presets, step_s, step_at, wave, figures = run(setup, cycles, step_ps=step_ps, save_tdc=save_tdc)
    setup["tdc_period_steps"] = presets["tdc_high"] + presets["tdc_low"]
    response = None
    if model:
        # Imported here, since the benches that borrow this file's helpers need neither cocotb nor the model.
        import loop_model
        response = loop_model.step_model(setup, step_s)
    failures = report_figures(setup, step_at, figures, 10, response)
    if response is None:
        print("loop: step_mismatch_pct is not printed, since the model was not run", file=sys.stderr)

    window = figures["window"]
    power = supply_power(wave, setup["vdd"], figures["fref"][window.start], figures["fref"][window.stop - 1])
    for domain, value in power.items():
        print_figure(f"power_{domain}_mw", value)
    if setup["corner"] == "tt":
        try:
            logic_mw = logic_power_mw(setup["folder"])
            print_figure("power_logic_mw", logic_mw)
            print_figure("power_mw", sum(power.values()) + logic_mw)
        except LoopError as error:
            print(f"loop: power_mw is not printed: {error}", file=sys.stderr)
    print_figure("cpu_minutes", cpu_minutes())
    if failures:
        raise LoopError("; ".join(failures))


def main():
    parser = argparse.ArgumentParser(description="Closed transistor loop with a phase step.")
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES, help="reference cycles from the loop's first word")
    parser.add_argument("--step-ps", type=float, help="phase step in ps, in place of the TDC steps")
    parser.add_argument("--save-tdc", action="store_true", help="keep every TDC level of the closed run")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's step and step_mismatch_pct")
    args = parser.parse_args()
    bench(setup_from_environment(), args.cycles, args.step_ps, args.save_tdc, not args.no_model)


if __name__ == "__main__":
    try:
        main()
    except (LoopError, MeasureError, loopwave.WaveError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
