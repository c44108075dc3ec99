# ============================================================================
#  run.py                 Model cases through cocotb, and their figures
# ============================================================================

import importlib
import importlib.util
import json
import os
import pathlib

import numpy as np

from . import cases, figures, ports
from .waveform import ModelError

OFFSET = figures.OFFSET_CYCLES


def simulate(folder, parameters, plan):
    """Every case of the plan in one Icarus run of the RTL, driven by cocotb at the model's edge times."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder)
    plan_path = folder / "model_plan.json"
    results_path = folder / "model_results.npz"
    plan_path.write_text(json.dumps({"parameters": parameters, "cases": plan}))
    if results_path.exists():
        results_path.unlink()
    runner = get_runner("icarus")
    runner.build(sources=ports.SOURCES, hdl_toplevel=ports.TOPLEVEL, build_dir=folder / "sim_build",
                 timescale=("1ps", "1fs"), always=True, log_file=folder / "build.log")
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


def tone_figures(results):
    record = case(results, "tones")
    start = cases.SETTLED_CYCLES + cases.TONE_SKIP
    window = slice(start, start + cases.TONE_RECORD)
    error = locked_error(record, slice(cases.SETTLED_CYCLES - OFFSET, cases.SETTLED_CYCLES))
    stimulus = (record["fref"] - record["nominal"])[window]
    response = -error[window]
    bins = np.array(cases.TONE_BINS)
    response_at = figures.tone_response(stimulus, response, bins, cases.TONE_RECORD)
    bandwidth, peaking = figures.bandwidth_peaking(bins * cases.FREF_HZ / cases.TONE_RECORD, response_at)
    shift = float(np.mean(response - stimulus))
    return {"bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking, "tones_offset_shift_ps": shift * 1e12}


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


def all_figures(results, parameters):
    found = {}
    found.update(lock_figures(results))
    found.update(tone_figures(results))
    found.update(outage_figures(results, parameters))
    found.update(event_figures(results, "supply_step"))
    found.update(event_figures(results, "temperature_ramp"))
    return found


def noise_figures(folder, parameters, results):
    """Call point for the jitter and spur estimates (jitter_rms_ps, ref_spur_dbc, ripple_spur_dbc) of
    model/noise.py. Until that module exists none are printed, so their rows fail as unmeasured."""
    if importlib.util.find_spec(f"{__package__}.noise") is None:
        return {}
    noise = importlib.import_module(f"{__package__}.noise")
    return noise.figures(folder, parameters, results)


def run(folder, parameters, plan):
    results = simulate(folder, parameters, plan)
    found = all_figures(results, parameters)
    found.update(noise_figures(folder, parameters, results))
    return found
