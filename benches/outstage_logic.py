#!/usr/bin/env python3
# ============================================================================
#  outstage_logic.py      Core clock through the gears, logic co-simulated
# ============================================================================

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure import MeasureError, crossings, print_figure, pulse_widths, read_wrdata  # noqa: E402
from outstage import runt_pulses  # noqa: E402

# ----------------------------------------------------------------------------
#  Run plan
# ----------------------------------------------------------------------------
# The wrapper gates the reference off for OUTAGE_CYCLES edges, OUTAGE_AFTER
# edges after the output gate opens, and writes the FCW from 19.5 to 20.5
# FCW_AFTER edges after the reference returns. Shortened dwells and lock
# thresholds are written through the register port. With the dwells cut to
# about a fifth, tracking needs several hundred cycles to hold 64 words
# within the default 20 ps, so the lock threshold is raised to 100 ps and the
# loss threshold to 250 ps. Gain calibration is switched off there too,
# because its gear shows on the gear output as acquisition and would only
# lengthen the run.

FREF_HZ        = 100e6
FIRST_EDGE_S   = 3e-9
FCW_START      = 19.5
FCW_NEXT       = 20.5
RESET_CYCLES   = 4
DWELL_PVT      = 12
DWELL_ACQ      = 24
LOCK_LIMIT     = 819                    # 2^-12 periods
LOSS_LIMIT     = 2048
OUTAGE_AFTER   = 6
OUTAGE_CYCLES  = 10
FCW_AFTER      = 6
LAST_EDGE      = 340                    # room for three more PVT steps of 17 edges at the slow corner
MAX_STEP_S     = 10e-12

# The gate opens at the first lock, then the reference is lost and comes
# back, and the FCW write restarts the gears at PVT.
GEAR_PLAN      = [1, 2, 3]
SETTLE_S       = 10e-9                  # start-up of the oscillator and dividers, not judged
GLITCH_S       = 1e-9                   # flag levels shorter than this are not events
RESOLUTION_S   = 10e-12

KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__and2_4"]
CODE_LINES = [f"pvt{bit}" for bit in range(4, -1, -1)] + [f"acq{bit}" for bit in range(5, -1, -1)] \
    + [f"trk{bit}" for bit in range(15, -1, -1)] + ["en"]
PROBES = ["gear1", "gear0", "missing", "locked", "ref_run"]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Logic
# ----------------------------------------------------------------------------

def rtl_parameter(path, name):
    """Default value of an integer parameter of an RTL file."""
    found = re.findall(rf"parameter\s+(?:int|logic\s*\[[^]]*\])\s+{name}\s*=\s*(?:\d+'d)?(\d+)",
                       pathlib.Path(path).read_text())
    if len(found) != 1:
        raise BenchError(f"{path} holds {len(found)} defaults of {name}")
    return int(found[0])


def sampler_step_ps():
    """The TDC step at which the decoder's nominal half period, in 1/256 steps, spans 0.25 ns."""
    half = rtl_parameter(ROOT / "rtl/tdc_decode.sv", "NOMINAL_HALF") / 256
    return 250.0 / half


def compile_logic(folder, steps):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) \
        + [str(ROOT / "benches/cosim/outstage_cosim.sv")]
    done = subprocess.run(["iverilog", "-g2012", f"-Poutstage_cosim.STEPS={steps}", "-s", "outstage_cosim",
                           "-o", str(folder / "outstage_cosim.vvp"), *sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")


def wrapper_ports(path=ROOT / "benches/cosim/outstage_cosim.sv"):
    """(direction, name, width) of the wrapper's ports, in order."""
    text = pathlib.Path(path).read_text()
    start = text.find("module outstage_cosim")
    start = text.find("(", text.find(")", start))
    end = text.find(");", start)
    ports = [(direction, name, 1 if not high else int(high) - int(low) + 1)
             for direction, high, low, name in
             re.findall(r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text[start:end])]
    if not ports:
        raise BenchError(f"{path}: no ports found in outstage_cosim")
    return ports


def cosim_text(vdd, sim_args):
    """The d_cosim instance, bridged from the analog nodes and into the code drivers and probes."""
    inputs, outputs = [], []
    for direction, name, width in wrapper_ports():
        bits = [name] if width == 1 else [f"{name}{bit}" for bit in range(width - 1, -1, -1)]
        (inputs if direction == "input" else outputs).extend(bits)
    missing = [name for name in CODE_LINES + PROBES if name not in outputs]
    if missing or set(outputs) - set(CODE_LINES + PROBES):
        raise BenchError(f"the wrapper's outputs do not match the deck's lines: {missing[:4]}")
    lines = [f"xdrv_{name} l_{name} 0 0 vdd_code vdd_code {name} sky130_fd_sc_hd__inv_1" for name in CODE_LINES]
    lines += [f"cp_{name} {name} 0 5f" for name in PROBES]
    lines += [
        f".model to_logic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f".model to_drivers dac_bridge out_low={vdd:.4f} out_high=0 t_rise=40p t_fall=40p",
        f".model to_probes dac_bridge out_low=0 out_high={vdd:.4f} t_rise=40p t_fall=40p",
        "alogic_in [" + " ".join(inputs) + "] [" + " ".join(f"d_{node}" for node in inputs) + "] to_logic",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[{sim_args}]",
        "alogic [" + " ".join(f"d_{node}" for node in inputs) + "] ["
        + " ".join(f"d_{node}" for node in outputs) + "] logic",
        "alogic_out [" + " ".join(f"d_{name}" for name in CODE_LINES) + "] ["
        + " ".join(f"l_{name}" for name in CODE_LINES) + "] to_drivers",
        "alogic_probe [" + " ".join(f"d_{name}" for name in PROBES) + "] ["
        + " ".join(PROBES) + "] to_probes"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
#  Deck files
# ----------------------------------------------------------------------------

def kit_cells(folder):
    text = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
        if not match:
            raise BenchError(f"the kit has no {cell}")
        parts.append(match[0])
    (folder / "kit_cells.sp").write_text("\n\n".join(parts) + "\n")


def write_deck_files(setup, edges):
    folder = setup["folder"]
    kit_cells(folder)
    corner = "\n".join([f".include {setup['header']}", f".include {setup['netlist']}", ".include kit_cells.sp"]) + "\n"
    for prefix in ("outstage", "loop"):
        (folder / f"{prefix}_corner.sp").write_text(corner)

    # the oscillator's own bias, held as initial conditions
    values = loop.bias_voltages(loop.ngspice(folder, ROOT / "benches/loop_bias.sp", "bias"))
    held = " ".join(f"v(xdco.{node})={value:.6g}" for node, value in values.items())
    (folder / "outstage_bias.sp").write_text(f".ic {held}\n")

    steps = rtl_parameter(ROOT / "rtl/knipl_logic.sv", "STEPS")
    compile_logic(folder, steps)
    words = ["outstage_cosim.vvp", f"+fcw={FCW_START:.6f}", f"+fcw_next={FCW_NEXT:.6f}",
             f"+step_ps={sampler_step_ps():.4f}", f"+dwell_pvt={DWELL_PVT}", f"+dwell_acq={DWELL_ACQ}",
             "+calibrate=0", f"+lock_limit={LOCK_LIMIT}", f"+loss_limit={LOSS_LIMIT}", f"+outage_after={OUTAGE_AFTER}", f"+outage_cycles={OUTAGE_CYCLES}",
             f"+fcw_after={FCW_AFTER}", f"+reset_cycles={RESET_CYCLES}",
             "+log:outstage_cosim.log"]
    (folder / "outstage_cosim.sp").write_text(cosim_text(setup["vdd"], ", ".join(f'"{word}"' for word in words)))
    (folder / "outstage_fref.sp").write_text(loop.fref_source(edges))
    loop.write_params(folder, "outstage", {"max_step": MAX_STEP_S, "stop": edges[-1] + 5e-9})
    return steps


# ----------------------------------------------------------------------------
#  Events from the waveform
# ----------------------------------------------------------------------------

def levels(time, value, vdd):
    """Logic level of a probe at each sample."""
    return (np.asarray(value) > vdd / 2).astype(int)


def changes(time, code):
    """(time, value) of each change of a sampled code that holds for GLITCH_S, the initial value first."""
    moves = np.nonzero(np.diff(code))[0] + 1
    found = [(float(time[0]), int(code[0]))]
    for index, move in enumerate(moves):
        until = time[moves[index + 1]] if index + 1 < moves.size else time[-1] + GLITCH_S
        if until - time[move] >= GLITCH_S and code[move] != found[-1][1]:
            found.append((float(time[move]), int(code[move])))
    return found


def plan_events(wave, vdd, outage, fcw_s):
    """Gate opening, gear changes and reference losses and returns from the probes; a missing planned
    event fails. outage gives the time of the outage's first missing edge."""
    time = wave["time"]
    for name in ["v(en)", "v(gear1)", "v(gear0)", "v(missing)"]:
        if name not in wave:
            raise MeasureError(f"the waveform has no column {name}")
    enable = changes(time, levels(time, wave["v(en)"], vdd))
    gear = changes(time, 2 * levels(time, wave["v(gear1)"], vdd) + levels(time, wave["v(gear0)"], vdd))
    missing = changes(time, levels(time, wave["v(missing)"], vdd))

    opened = [moment for moment, value in enable[1:] if value == 1]
    if enable[0][1] != 0 or not opened:
        raise MeasureError("the output gate never opened")
    opened_s = opened[0]
    outage_s = outage()
    closures = sum(1 for moment, value in enable[1:] if value == 0 and moment > opened_s)
    if opened_s >= outage_s:
        raise MeasureError(f"the gate opened at {opened_s * 1e9:.1f} ns, after the reference was removed "
                           f"at {outage_s * 1e9:.1f} ns")

    after = [(moment, value) for moment, value in gear[1:] if moment > opened_s]
    if fcw_s is None:
        raise MeasureError("the bench made no FCW write")
    losses = [moment for moment, value in missing[1:] if value == 1 and moment > opened_s]
    returns = [moment for moment, value in missing[1:] if value == 0 and moment > opened_s]
    if not any(outage_s < moment < fcw_s for moment in losses):
        raise MeasureError("the watchdog flagged no loss of the reference")
    if not any(moment > min(losses) for moment in returns):
        raise MeasureError("the watchdog saw no return of the reference")

    # the gears after the write
    sequence = [value for moment, value in after if moment > fcw_s]
    if sequence[:len(GEAR_PLAN)] != GEAR_PLAN:
        raise MeasureError(f"the gears went {sequence} after the FCW write, not {GEAR_PLAN}")
    return {"opened_s": opened_s, "gate_closures": closures, "gear_changes": len(after),
            "losses": len(losses), "returns": len(returns),
            "events": len(after) + len(losses) + len(returns)}


# ----------------------------------------------------------------------------
#  Core clock
# ----------------------------------------------------------------------------

def edge_resolution(time, value, level):
    """Largest sample interval that holds a crossing of level, and a bound on the error of the
    straight-line crossing there: the interval squared, times the larger second difference at its ends,
    over eight times the slope."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    index = index[(index >= 1) & (index + 2 < time.size)]
    if index.size == 0:
        raise MeasureError("the core clock never crosses half the supply")
    step = time[index + 1] - time[index]
    slope = np.abs(value[index + 1] - value[index]) / step

    def bend(row):
        left = (value[row] - value[row - 1]) / (time[row] - time[row - 1])
        right = (value[row + 1] - value[row]) / (time[row + 1] - time[row])
        return np.abs(2 * (right - left) / (time[row + 1] - time[row - 1]))

    curve = np.maximum(bend(index), bend(index + 1))
    return float(step.max()), float(np.max(step ** 2 * curve / (8 * slope)))


def clock_figures(wave, vdd, opened_s):
    """Pulse widths, runts and gaps of clk_core after start-up, and stray pulses before the gate opened."""
    time = wave["time"]
    if "v(clk_core)" not in wave:
        raise MeasureError("the waveform has no column v(clk_core)")
    inside = time >= SETTLE_S
    time, clock = time[inside], wave["v(clk_core)"][inside]
    level = vdd / 2
    high, low = pulse_widths(time, clock, level)
    if high.size < 2 or low.size < 2:
        raise MeasureError("clk_core has no complete pulses")
    rises = crossings(time, clock, level, "rise")
    step, error = edge_resolution(time, clock, level)
    running = rises[rises > opened_s]
    if running.size < 2:
        raise MeasureError("clk_core did not run after the gate opened")
    return {
        "min_pulse_ns": 1e9 * min(high.min(), low.min()),
        "min_high_ns": 1e9 * high.min(),
        "min_low_ns": 1e9 * low.min(),
        "runt_pulses": runt_pulses(time, clock, vdd),
        "pulses_before_gate": int(np.count_nonzero(rises < opened_s)),
        "longest_gap_ns": 1e9 * float(np.max(np.diff(running))),
        "edge_step_ps": 1e12 * step,
        "edge_error_ps": 1e12 * error,
    }


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def outage_start(wave, vdd):
    """Time of the first FREF edge that the outage removed: the first gap of over 1.5 periods."""
    rises = crossings(wave["time"], wave["v(fref)"], vdd / 2, "rise")
    gaps = np.nonzero(np.diff(rises) > 1.5 / FREF_HZ)[0]
    if gaps.size == 0:
        raise MeasureError("FREF has no outage")
    return float(rises[gaps[0]] + 1 / FREF_HZ)


def fcw_write_time(path):
    """Time of the bench's FCW write, from the wrapper's log; None where the wrapper made none, as it
    does when the gate never opens."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the logic wrote no log")
    found = []
    for line in path.read_text().split("\n")[1:]:
        words = line.split()
        if len(words) >= 2 and words[1] == "fcw_write":
            try:
                found.append(int(words[0]) * 1e-12)
            except ValueError:
                raise MeasureError(f"{path}: unreadable line {line!r}") from None
    if len(found) > 1:
        raise MeasureError(f"{path}: {len(found)} FCW writes, the plan has one")
    return found[0] if found else None


def figures(wave, vdd, fcw_s):
    if "v(fref)" not in wave:
        raise MeasureError("the waveform has no column v(fref)")
    events = plan_events(wave, vdd, lambda: outage_start(wave, vdd), fcw_s)
    clock = clock_figures(wave, vdd, events["opened_s"])
    if clock["edge_step_ps"] > MAX_STEP_S * 1e12 * 1.001 or clock["edge_error_ps"] >= RESOLUTION_S * 1e12:
        raise MeasureError(f"a core-clock crossing is known only to {clock['edge_error_ps']:.1f} ps, "
                           f"from samples up to {clock['edge_step_ps']:.1f} ps apart")
    return events | clock


def main(arguments=None):
    parser = argparse.ArgumentParser(description="output stage through the gears with the logic co-simulated")
    parser.add_argument("--reuse", action="store_true", help="measure the waveform already in $SIGNOFF_DIR")
    parser.add_argument("--stop-edge", type=int, help="end the run at this FREF edge, for a trial of the deck")
    options = parser.parse_args(arguments)
    try:
        setup = {"folder": pathlib.Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
                 "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as missing:
        raise BenchError(f"run under signoff: {missing} is not set") from None
    setup["folder"].mkdir(parents=True, exist_ok=True)

    edges = FIRST_EDGE_S + np.arange(LAST_EDGE + 1) / FREF_HZ
    if options.stop_edge:
        edges = edges[:options.stop_edge]
    if not options.reuse:
        steps = write_deck_files(setup, edges)
        print_figure("tdc_levels", steps)
        print_figure("sampler_step_ps", sampler_step_ps())
        loop.ngspice(setup["folder"], ROOT / "benches/outstage_logic.sp", "outstage_logic")
    wave = read_wrdata(setup["folder"] / "outstage_logic.txt")
    result = figures(wave, setup["vdd"], fcw_write_time(setup["folder"] / "outstage_cosim.log"))
    print_figure("gate_open_ns", result.pop("opened_s") * 1e9)
    for name, value in result.items():
        print_figure(name, value)
    print_figure("cpu_minutes", loop.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, loop.LoopError) as error:
        print(f"outstage_logic: {error}", file=sys.stderr)
        sys.exit(1)
