# ============================================================================
#  run.py                 Model cases through cocotb, and their figures
# ============================================================================

import json
import math
import os
import pathlib

import numpy as np

from . import cases, figures, ports
from .waveform import ModelError

OFFSET = figures.OFFSET_CYCLES

# Verilator runs the TDC decoder's edge search about seven times faster than Icarus, which pays for its
# build within the first few thousand cycles.
SIMULATOR = "verilator"

# the planned loss-of-lock detector's threshold
LOSS_OF_LOCK_S = 100e-12


def build(folder, simulator=SIMULATOR):
    """The RTL compiled for cocotb in folder/sim_build."""
    from cocotb_tools.runner import get_runner

    runner = get_runner(simulator)
    runner.build(sources=ports.SOURCES, hdl_toplevel=ports.TOPLEVEL, build_dir=pathlib.Path(folder) / "sim_build",
                 timescale=("1ps", "1fs"), always=True, log_file=pathlib.Path(folder) / "build.log")
    return runner


def simulate(folder, parameters, plan, runner=None):
    """Every case of the plan in one run of the RTL, driven by cocotb at the model's edge times. A runner from
    build() whose sim_build lies in the same folder saves the build."""
    from cocotb_tools.check_results import get_results

    folder = pathlib.Path(folder)
    plan_path = folder / "model_plan.json"
    results_path = folder / "model_results.npz"
    plan_path.write_text(json.dumps({"parameters": parameters, "cases": plan}))
    if results_path.exists():
        results_path.unlink()
    runner = runner or build(folder)
    path = os.pathsep.join([str(ports.ROOT), os.environ.get("PYTHONPATH", "")])
    # The runner exits the process when a test fails, so that exit is turned back into an error here.
    try:
        xml = runner.test(test_module="model.testbench", hdl_toplevel=ports.TOPLEVEL, build_dir=folder / "sim_build",
                          test_dir=folder, extra_env={"KNIPL_MODEL_PLAN": str(plan_path),
                                                      "KNIPL_MODEL_RESULTS": str(results_path), "PYTHONPATH": path},
                          log_file=folder / "cocotb.log")
    except SystemExit as failure:
        raise ModelError(f"the cocotb run failed (exit {failure.code}), see {folder / 'cocotb.log'}") from None
    total, failed = get_results(xml)
    if failed or total == 0 or not results_path.exists():
        raise ModelError(f"the cocotb run failed ({failed} of {total} tests), see {folder / 'cocotb.log'}")
    return load(results_path)


def load(path):
    """Results by case, each a dict of arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model results")
    results = {}
    with np.load(path) as data:
        for key in data.files:
            case, name = key.split(".", 1)
            results.setdefault(case, {})[name] = data[key]
    return results


def case(results, name):
    if name not in results:
        raise ModelError(f"the results hold no case {name}")
    return results[name]


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def locked_error(record, window):
    """Phase error of a record against its static offset over a window of cycles."""
    return figures.phase_error(record["phase_nominal"], record["n"], float(record["fcw"]), cases.FREF_HZ, window)


def lock_figures(results):
    found = {}
    for label in ("low", "high"):
        record = case(results, f"lock_{label}")
        error = locked_error(record, slice(-OFFSET, None))
        found[f"lock_time_us_{label}"] = (figures.lock_time(record["nominal"], error)
                                          - float(record["release_s"])) * 1e6
    found["lock_time_us"] = max(found["lock_time_us_low"], found["lock_time_us_high"])
    return found


def tone_transfer(results):
    """Frequencies of the tones and the closed loop's complex response to each, output phase over reference
    phase."""
    record = case(results, "tones")
    start = cases.SETTLED_CYCLES + cases.TONE_SKIP
    window = slice(start, start + cases.TONE_RECORD)
    error = locked_error(record, slice(cases.SETTLED_CYCLES - OFFSET, cases.SETTLED_CYCLES))
    stimulus = (record["fref"] - record["nominal"])[window]
    response = -error[window]
    bins = np.array(cases.TONE_BINS)
    return bins * cases.FREF_HZ / cases.TONE_RECORD, figures.tone_response(stimulus, response, bins,
                                                                            cases.TONE_RECORD), response - stimulus


def tone_figures(results):
    frequency_hz, response, difference = tone_transfer(results)
    bandwidth, peaking = figures.bandwidth_peaking(frequency_hz, response)
    return {"bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking,
            "tones_offset_shift_ps": float(np.mean(difference)) * 1e12}


def outage_figures(results, parameters):
    record = case(results, "outage")
    present = record["present"].astype(bool)
    missing = np.nonzero(~present)[0]
    if missing.size == 0:
        raise ModelError("the outage case lost no reference edge")
    first, last = int(missing[0]), int(missing[-1])
    period = 1 / cases.FREF_HZ

    # code changes while the reference runs, each when its bank takes it
    change_times = []
    delays = parameters["code_delays"]
    previous = None
    for index in np.nonzero(present[:first])[0]:
        codes = {bank: int(record[bank][index]) for bank in ("pvt", "acq", "cells")}
        if previous is not None:
            moved = [bank for bank in codes if codes[bank] != previous[bank]]
            if moved:
                change_times.append(float(record["ckr_fall"][index]) + max(delays[bank] for bank in moved))
        previous = codes
    freeze = figures.freeze_periods(change_times, float(record["fref"][first - 1]), period)

    before = slice(first - OFFSET, first)
    held = slice(first + 1, last + 1)
    locked_hz = figures.mean_frequency(record["phase_nominal"][before], record["nominal"][before])
    held_hz = figures.mean_frequency(record["phase_nominal"][held], record["nominal"][held])

    error = locked_error(record, slice(-OFFSET, None))
    relock = figures.lock_time(record["nominal"][last + 1:], error[last + 1:]) - float(record["nominal"][last + 1])
    return {"freeze_periods": freeze, "holdover_ppm": figures.holdover_ppm(locked_hz, held_hz),
            "return_relock_us": relock * 1e6}


def event_figures(results, name):
    record = case(results, name)
    event = float(record["event_s"])
    start = int(np.searchsorted(record["nominal"], event))
    error = locked_error(record, slice(start - OFFSET, start))
    largest = figures.largest_after(record["nominal"], error, event)
    shift = float(np.median(error[-OFFSET:]))
    acq = record["acq"][start:][record["present"][start:].astype(bool)]
    margin = int(min(np.min(acq), np.min(63 - acq)))
    return {f"{name}_error_ps": largest * 1e12, f"{name}_shift_ps": shift * 1e12,
            f"{name}_acq_margin": margin}


def ramp_figures(results, parameters):
    """Bank range that the temperature ramp needs against the acquisition bank's range from its locked code,
    both at the ramp's start, in MHz at the locked frequency, and whether the loop kept lock (its largest
    phase error under the loss-of-lock threshold)."""
    record = case(results, "temperature_ramp")
    osc = parameters["oscillator"]
    start = int(np.searchsorted(record["nominal"], float(record["event_s"])))
    codes = {bank: int(record[bank][start]) for bank in ("pvt", "acq", "cells")}
    bits = np.asarray(osc["inverse_square_bits"], float)

    def inverse(acq):
        chosen = [(codes["pvt"] >> bit) & 1 for bit in range(5)] + [(acq >> bit) & 1 for bit in range(6)]
        return osc["inverse_square_constant"] + float(bits @ np.array(chosen, float)) \
            + osc["inverse_square_cell"] * codes["cells"]

    locked_hz = float(record["fcw"]) * cases.FREF_HZ
    scale = lambda temp: 1 + osc["temperature_per_c"] * (temp - osc["temp"])  # noqa: E731
    needed = scale(cases.RAMP_FROM_C) / scale(cases.RAMP_TO_C) - 1
    # a negative coefficient slows the oscillator as it warms, and fewer acquisition cells raise it
    end = 0 if needed > 0 else 63
    available = math.sqrt(inverse(codes["acq"]) / inverse(end)) - 1
    error = locked_error(record, slice(start - OFFSET, start))
    largest = figures.largest_after(record["nominal"], error, float(record["event_s"]))
    return {"temperature_ramp_needed_mhz": abs(needed) * locked_hz / 1e6,
            "temperature_ramp_acq_range_mhz": abs(available) * locked_hz / 1e6,
            "temperature_ramp_locked_acq": codes["acq"],
            "temperature_ramp_lock_kept": float(largest < LOSS_OF_LOCK_S)}


def all_figures(results, parameters):
    found = {}
    found.update(lock_figures(results))
    found.update(tone_figures(results))
    found.update(outage_figures(results, parameters))
    found.update(event_figures(results, "supply_step"))
    found.update(event_figures(results, "temperature_ramp"))
    found.update(ramp_figures(results, parameters))
    return found


def run(folder, parameters, plan, runner=None):
    """The cases through cocotb, and the loop figures of their records."""
    results = simulate(folder, parameters, plan, runner)
    return all_figures(results, parameters), results
