#!/usr/bin/env python3
# ============================================================================
#  timing.py              Logic synthesis, timing and power estimate
# ============================================================================

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"

SLOW_LIBERTY = "sky130_fd_sc_hd__ss_100C_1v60.lib"
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
DERATE = 1.05
BENCH_FCW = 20.25                     # the logic bench's FCW in its activity window


class TimingError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Report parsing
# ----------------------------------------------------------------------------

def sections(text):
    """Split an sta.tcl report into its sections, which must end with 'end'."""
    parts = re.split(r"^==== (.+)$", text, flags=re.M)
    found = {name.strip(): body for name, body in zip(parts[1::2], parts[2::2])}
    if "end" not in found:
        raise TimingError("report is cut short (no end section)")
    return found


def section(found, name):
    if name not in found:
        raise TimingError(f"report has no '{name}' section")
    return found[name]


def to_float(text, what):
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"unreadable {what}: {text!r}") from None
    if not math.isfinite(value):
        raise TimingError(f"{what} is {text}")
    return value


def number(pattern, text, what):
    match = re.search(pattern, text, flags=re.M)
    if not match:
        raise TimingError(f"no {what} in the report")
    return to_float(match.group(1), what)


def cell_figures(text):
    cells = number(r"^cells (\d+)\s*$", text, "cell count")
    area = number(r"^area_um2 ([-+0-9.eE]+)\s*$", text, "area")
    if cells <= 0 or area <= 0:
        raise TimingError("the netlist has no cells")
    return int(cells), area


def slacks(text):
    """Worst slack in ns for each (check, path group)."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"slack (setup|hold) (\S+) ([-+0-9.eE]+)", line.strip())
        if not match:
            raise TimingError(f"unreadable slack line: {line!r}")
        found[(match.group(1), match.group(2))] = to_float(match.group(3), "slack")
    return found


def worst(found, check, groups):
    values = [value for (kind, group), value in found.items() if kind == check and group in groups]
    if not values:
        raise TimingError(f"no {check} slack for {', '.join(sorted(groups))}")
    return min(values)


PIN_LINE = re.compile(r"^\s*([-0-9.]+)\s+([-0-9.]+)\s+[v^]\s+(\S+)\s+\((\S+)\)\s*$")
CLOCK_LINE = re.compile(r"^\s*[-0-9.]+\s+([-0-9.]+)\s+clock \S+ \((rise|fall) edge\)\s*$", re.M)


def paths(text):
    """Full path reports: ends, group, slack, logic depth and data delay."""
    found = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]:
        start = re.search(r"^Startpoint: (\S+)", block, flags=re.M)
        end = re.search(r"^Endpoint: (\S+)", block, flags=re.M)
        group = re.search(r"^Path Group: (\S+)", block, flags=re.M)
        slack = re.search(r"^\s*([-0-9.]+)\s+slack \((?:MET|VIOLATED)\)", block, flags=re.M)
        arrival = block.split("data arrival time")[0]
        launch = CLOCK_LINE.search(arrival)
        if not (start and end and group and slack and launch):
            raise TimingError(f"unreadable path report:\n{block[:400]}")

        # cells between the start and the end, each with its own output
        start_name, end_name = start.group(1), end.group(1)
        stages = []
        for line in arrival.splitlines():
            pin = PIN_LINE.match(line)
            if not pin or "/" not in pin.group(3):
                continue
            instance = pin.group(3).rsplit("/", 1)[0]
            if instance in (start_name, end_name):
                continue
            module = instance.rsplit("/", 1)[0] if "/" in instance else ""
            stages.append((module, to_float(pin.group(1), "cell delay"), pin.group(4)))

        data_lines = [PIN_LINE.match(line) for line in arrival.splitlines()]
        data_lines = [line for line in data_lines if line]
        if not data_lines:
            raise TimingError(f"path from {start_name} has no pins")
        found.append({
            "start": start_name,
            "end": end_name,
            "group": group.group(1),
            "slack": to_float(slack.group(1), "path slack"),
            "delay": to_float(data_lines[-1].group(2), "arrival") - to_float(launch.group(1), "launch"),
            "launch": launch.group(2),
            "depth": len(stages),
            "logic": sum(1 for _, _, cell in stages if not BUFFER_CELL.search(cell)),
            "modules": module_delays(stages),
        })
    return found


def paths_or_none(text):
    """Path reports of a section that may rightly hold none, saying so in OpenSTA's words."""
    found = paths(text)
    if not found:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        if not lines or any(line != "No paths found." for line in lines):
            raise TimingError(f"unreadable path section: {text.strip()[:200]!r}")
    return found


# buffers and inverters move a signal and decide nothing
BUFFER_CELL = re.compile(r"__(buf|clkbuf|inv|clkinv|dlygate|dlymetal)")


def logic_cells(found):
    """Most logic cells on any of the paths, buffers and inverters not counted."""
    return max((path["logic"] for path in found), default=0)


def module_delays(stages):
    """Delay spent in each submodule along a path, in path order."""
    spans = []
    for module, delay, _ in stages:
        if spans and spans[-1][0] == module:
            spans[-1][1] += delay
        else:
            spans.append([module, delay])
    return [(module or "top", delay) for module, delay in spans]


def worst_endpoints(found, count, groups):
    """The worst paths to distinct endpoints among the given path groups."""
    seen, chosen = set(), []
    for path in sorted(found, key=lambda path: path["slack"]):
        if path["group"] in groups and path["end"] not in seen:
            seen.add(path["end"])
            chosen.append(path)
    return chosen[:count]


# OpenROAD messages that the resize run may print: the core origin snapped to
# the site grid, and setup left unrepaired, which the slacks then show
EXPECTED_MESSAGES = {"IFP-0028", "RSZ-0062"}


def tool_messages(text):
    """OpenSTA warns, and goes on, where a constraint or a name finds nothing."""
    lines = [line for line in text.splitlines()
             if re.match(r"\s*(Warning|Error)\b", line)
             or (re.match(r"\s*\[(WARNING|ERROR|CRITICAL)\b", line)
                 and not re.match(r"\s*\[WARNING (%s)\]" % "|".join(EXPECTED_MESSAGES), line))]
    if lines:
        raise TimingError("sta: " + "; ".join(lines[:5]))


def worst_by_register(found, groups):
    """The worst path into each register or port bus, bits taken together."""
    chosen = {}
    for path in found:
        name = re.sub(r"\[\d+\](_reg)?$", "", path["end"])
        if path["group"] in groups and (name not in chosen or path["slack"] < chosen[name]["slack"]):
            chosen[name] = path
    return sorted(chosen.values(), key=lambda path: path["slack"])


def setup_problems(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise TimingError("check_setup: " + "; ".join(lines[:5]))


def check_annotation(text):
    """Every pin must take its activity from the VCD."""
    annotated = number(r"^vcd\s+(\d+)\s*$", text, "annotated pin count")
    missing = number(r"^unannotated\s+(\d+)\s*$", text, "unannotated pin count")
    if annotated <= 0 or missing > 0:
        raise TimingError(f"{int(missing)} pins have no activity from the VCD, {int(annotated)} have")
    return int(annotated)


def total_power_w(text):
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+", text, flags=re.M)
    if not match:
        raise TimingError("no total in the power report")
    internal, switching, leakage, total = (to_float(value, "power") for value in match.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise TimingError(f"power total {total} is not the sum of its parts")
    return total


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

CPU_SECONDS = {}


def run(command, log, environment=None):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                    env={**os.environ, **(environment or {})})
    except OSError as error:
        raise TimingError(f"{command[0]}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    step = pathlib.Path(log).stem
    CPU_SECONDS[step] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if result.returncode != 0:
        raise TimingError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return log.read_text()


def kit(folder):
    if "PDK_ROOT" not in os.environ:
        raise TimingError("PDK_ROOT is not set")
    return pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd" / folder


def liberty(name):
    path = kit("lib") / name
    if not path.is_file():
        raise TimingError(f"missing Liberty {path}")
    return path


def synthesise(out, keep):
    run(["yosys", "-q", "-l", str(out / "synth.log"), "-c", "flow/synth.tcl"], out / "synth.out",
        {"TIMING_LIBERTY": str(liberty(SLOW_LIBERTY)), "TIMING_OUT": str(out),
         "TIMING_KEEP": "1" if keep else "0", "TMPDIR": "/tmp"})
    return out / "knipl_logic.v"


def time_netlist(out, netlist, corner, paths_count, vcd=None):
    environment = {"TIMING_LIBERTY": str(liberty(corner)), "TIMING_NETLIST": str(netlist),
                   "TIMING_DERATE": str(DERATE), "TIMING_PATHS": str(paths_count)}
    if vcd:
        environment.update({"TIMING_VCD": str(vcd), "TIMING_VCD_SCOPE": "activity_replay/dut",
                            "TIMING_VCD_CKV32_NS": f"{32e9 / (BENCH_FCW * 100e6):.4f}"})
    name = "sta_ss.rpt" if corner == SLOW_LIBERTY else "sta_tt.rpt"
    text = run(["sta", "-no_splash", "-exit", "flow/sta.tcl"], out / name, environment)
    tool_messages(text)
    return sections(text)


def resize(out, netlist, paths_count):
    """Place, size and buffer the netlist, and time it with placement parasitics."""
    sized = out / "knipl_logic_sized.v"
    environment = {"TIMING_LIBERTY": str(liberty(SLOW_LIBERTY)), "TIMING_NETLIST": str(netlist),
                   "TIMING_SIZED": str(sized), "TIMING_DERATE": str(DERATE),
                   "TIMING_PATHS": str(paths_count)}
    text = run(["openroad", "-no_splash", "-exit", "flow/resize.tcl"], out / "resize_ss.rpt", environment)
    tool_messages(text)
    if not sized.is_file():
        raise TimingError(f"the resize run wrote no netlist {sized}")
    return sized, sections(text)


def record_activity(out, netlist):
    """Tracking-gear activity of the netlist, replayed from the RTL bench."""
    cells = kit("verilog")
    rtl = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    stimulus, vcd = out / "stimulus.txt", out / "tracking.vcd"

    run(["iverilog", "-g2012", "-o", str(out / "record.vvp"), *rtl, "tb/knipl_logic_tb.sv",
         "flow/activity_record.sv"], out / "record_build.log")
    record = run(["vvp", "-n", str(out / "record.vvp"), f"+stimulus={stimulus}"], out / "record.log")
    if "activity_record: window" not in record:
        raise TimingError(f"the logic bench never reached its tracking window, see {out / 'record.log'}")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(out / "replay.vvp"),
         str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"), str(netlist),
         "flow/activity_replay.sv"], out / "replay_build.log")
    replay = run(["vvp", "-n", str(out / "replay.vvp"), f"+stimulus={stimulus}", f"+vcd={vcd}"],
                 out / "replay.log")
    if "PASS activity_replay" not in replay:
        raise TimingError(f"the netlist replay did not pass, see {out / 'replay.log'}")
    return vcd


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def print_paths(title, chosen):
    print(f"\n{title}")
    for path in chosen:
        modules = ""
        if any(module != "top" for module, _ in path["modules"]):
            modules = "  [" + ", ".join(f"{module} {delay:.1f}" for module, delay in path["modules"]) + "]"
        print(f"  {path['slack']:8.3f} ns  {path['delay']:6.2f} ns  {path['depth']:3d} cells  {path['logic']:3d} logic  "
              f"{path['start']} -> {path['end']}{modules}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise and time the loop logic.")
    parser.add_argument("--out", type=pathlib.Path, help="default build/timing, build/timing/keep with --keep")
    parser.add_argument("--paths", type=int, default=5, help="worst endpoints to list")
    parser.add_argument("--keep", action="store_true",
                        help="keep the submodules, to show each one's share of a path "
                             "(mapped netlist only, no sizing and no power)")
    args = parser.parse_args(argv)
    out = (args.out or ROOT / ("build/timing/keep" if args.keep else "build/timing")).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        netlist = synthesise(out, args.keep)
        mapped = time_netlist(out, netlist, SLOW_LIBERTY, args.paths)
        setup_problems(section(mapped, "setup checks"))
        if args.keep:
            slow = mapped
        else:
            netlist, slow = resize(out, netlist, args.paths)
        setup_problems(section(slow, "setup checks"))
        cells, area = cell_figures(section(slow, "cells"))
        slack = slacks(section(slow, "slack"))
        clocks = {group for _, group in slack if group != "asynchronous"}
        setup = paths(section(slow, "setup paths"))
        half = paths_or_none(section(slow, "half-cycle paths"))
        hold = paths(section(slow, "hold paths"))
        crossing = paths_or_none(section(slow, "crossing paths"))
        if not crossing:
            raise TimingError("no path between FREF and the loop clock, so the register shadows are not timed")
        figures = {
            "timing.setup_slack_ss_ns": worst(slack, "setup", clocks),
            "timing.hold_slack_ss_ns": worst(slack, "hold", clocks),
        }
        for clock in sorted(clocks):
            figures[f"timing.setup_slack_{clock}_ns"] = worst(slack, "setup", {clock})
            figures[f"timing.hold_slack_{clock}_ns"] = worst(slack, "hold", {clock})
        figures.update({
            "timing.recovery_slack_ss_ns": worst(slack, "setup", {"asynchronous"}),
            "timing.removal_slack_ss_ns": worst(slack, "hold", {"asynchronous"}),
            "timing.half_cycle_paths": len(half),
            "timing.crossing_slack_ss_ns": min(path["slack"] for path in crossing),
            "timing.crossing_logic_cells": logic_cells(crossing),
            "timing.cells": cells,
            "timing.area_um2": area,
        })
        if half:
            figures["timing.half_cycle_slack_ss_ns"] = min(path["slack"] for path in half)
        if not args.keep:
            mapped_slack = slacks(section(mapped, "slack"))
            figures["timing.mapped_setup_slack_ss_ns"] = worst(mapped_slack, "setup", clocks)
            figures["timing.mapped_cells"] = cell_figures(section(mapped, "cells"))[0]

        if not args.keep:
            vcd = record_activity(out, netlist)
            typical = time_netlist(out, netlist, TYPICAL_LIBERTY, args.paths, vcd)
            check_annotation(section(typical, "activity"))
            figures["timing.power_mw"] = total_power_w(section(typical, "power")) * 1e3
    except TimingError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print_paths("worst setup paths (slack, data delay, cells, ends, [ns in each module])",
                worst_endpoints(setup, args.paths, clocks))
    print_paths("worst setup path into each register among them", worst_by_register(setup, clocks))
    print_paths("paths between opposite CKR edges", half)
    print_paths("worst crossings between FREF and the loop clock", worst_endpoints(crossing, args.paths, clocks))
    print_paths("worst hold paths", worst_endpoints(hold, args.paths, clocks))
    print("\nCPU seconds: " + ", ".join(f"{step} {seconds:.0f}" for step, seconds in CPU_SECONDS.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
