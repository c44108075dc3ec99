#!/usr/bin/env python3
# ============================================================================
#  loop_model.py          Model response to the loop bench's phase step
# ============================================================================

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import knipl  # noqa: E402
from loop import FCW, FREF_HZ  # noqa: E402
from measure import MeasureError, print_figure  # noqa: E402
from model import cases, decks, figures, run  # noqa: E402
from model.waveform import ModelError  # noqa: E402

STEP_CYCLE     = cases.SETTLED_CYCLES     # the model bench's cases have settled from reset by then
AFTER_CYCLES   = 60                       # past the step, more than the long loop bench's window
SETTLED_CYCLES = figures.OFFSET_CYCLES    # cycles before the step that must hold lock
TRACKING_GEAR  = 3


# ----------------------------------------------------------------------------
#  Case
# ----------------------------------------------------------------------------

def step_case(vdd, temp, step_s, fcw=FCW):
    """From reset to a settled lock at the loop bench's FCW, then the bench's reference step. Both the
    bench and Reference count a later FREF edge as positive."""
    return {"name": "loop_step", "fcw": fcw, "cycles": STEP_CYCLE + AFTER_CYCLES,
            "vdd": [[0.0, vdd]], "temp": [[0.0, temp]], "phase_steps": [[STEP_CYCLE, step_s]]}


def model_error(record):
    """Reference phase less CKV phase at each FREF edge of a record, in CKV periods, as the loop bench
    counts it (positive where the oscillator lags), up to a constant."""
    try:
        present = np.asarray(record["present"], bool)
        phase = np.asarray(record["phase_fref"], float)
        cycles = np.asarray(record["n"], float)
        fcw = float(record["fcw"])
    except KeyError as missing:
        raise MeasureError(f"the model's record holds no {missing}") from None
    if phase.size != STEP_CYCLE + AFTER_CYCLES or cycles.shape != phase.shape or present.shape != phase.shape:
        raise MeasureError(f"the model's record holds {phase.size} cycles, and the case ran "
                           f"{STEP_CYCLE + AFTER_CYCLES}")
    if not np.all(present) or not np.all(np.isfinite(phase)):
        raise MeasureError("the model's record lacks a FREF edge or a CKV phase")
    return fcw * cycles - phase


def check_settled(record, error):
    """The model must track, locked, through the cycles before the step, with its error within the lock
    limit of the model bench."""
    before = slice(STEP_CYCLE - SETTLED_CYCLES, STEP_CYCLE)
    if "gear" not in record or "locked" not in record:
        raise MeasureError("the model's record holds no gear or lock flag")
    gear, locked = np.asarray(record["gear"])[before], np.asarray(record["locked"])[before]
    if np.any(gear != TRACKING_GEAR) or np.any(locked != 1):
        raise MeasureError(f"the model was not locked in tracking through the {SETTLED_CYCLES} cycles before "
                           "the step")
    period_s = 1 / (float(record["fcw"]) * FREF_HZ)
    wander_s = float(np.max(np.abs(error[before] - np.median(error[before])))) * period_s
    if wander_s >= figures.LOCK_LIMIT_S:
        raise MeasureError(f"the model's phase error wandered {wander_s * 1e12:.1f} ps before the step, so it had "
                           "not settled")


# ----------------------------------------------------------------------------
#  Response at the bench's edges
# ----------------------------------------------------------------------------

class StepResponse:
    """The model's phase error at a window of the bench's FREF edges, aligned on the step. The window's
    edge spacing must match the model's own, which places the step on the same edge."""

    def __init__(self, error, fref, step_s, period_s):
        self.error = np.asarray(error, float)
        self.fref = np.asarray(fref, float)
        self.step_s = step_s
        self.period_s = period_s

    def __call__(self, edges, step):
        edges = np.asarray(edges, float)
        if edges.ndim != 1 or not 1 <= step < edges.size:
            raise MeasureError(f"step edge {step} leaves no edge before or after it in a window of {edges.size}")
        first = STEP_CYCLE - step
        last = first + edges.size
        if first < 0 or last > self.error.size:
            raise MeasureError(f"a window of {edges.size} edges with the step on edge {step} reaches past the "
                               f"model's {self.error.size - STEP_CYCLE} cycles from the step")

        # A window shifted by one edge puts the step's extra spacing on another cycle.
        miss = np.diff(edges) - np.diff(self.fref[first:last])
        if not np.all(np.abs(miss) < abs(self.step_s) / 4):
            worst = int(np.argmax(np.abs(miss)))
            raise MeasureError(f"the window's edges are spaced {miss[worst] * 1e12:+.1f} ps off the model's in "
                               f"cycle {worst}, so the step is not on edge {step}")

        error = self.error[first:last]
        change = (error - error[step - 1]) * self.period_s
        for index in range(edges.size):
            print(f"model edge {index:3d}  change since the step {change[index] * 1e12:8.2f} ps", file=sys.stderr)
        return error


# ----------------------------------------------------------------------------
#  Run
# ----------------------------------------------------------------------------

def step_model(setup, step_s):
    """Block runs at the bench's corner, the model's step case with the RTL in Verilator, and its response.
    The case holds the supply and temperature, so the noise decks and the run at the far temperature are
    left out, and the temperature coefficient stays unmeasured."""
    started = knipl.Clock.now()
    folder = pathlib.Path(setup["folder"]) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        logic = run.build(folder)
        runner = decks.Runner(folder, setup["header"], setup["netlist"], setup["vdd"], setup["temp"])
        parameters, _ = knipl.measure_blocks(setup, runner, temperature=False, tank=False)
        results = run.simulate(folder, parameters, [step_case(setup["vdd"], setup["temp"], step_s)], logic)
        record = run.case(results, "loop_step")
    except ModelError as error:
        raise MeasureError(f"the model's step failed: {error}") from None

    error = model_error(record)
    check_settled(record, error)
    print_figure("model_tdc_step_ps", parameters["tdc"]["step_s"] * 1e12)
    print_figure("model_trk_step_khz", knipl.cell_step_hz(parameters["oscillator"]) / 1e3)
    print_figure("model_deck_cpu_minutes", sum(runner.cpu_s.values()) / 60)
    print_figure("model_cpu_minutes", (knipl.Clock.now() - started) / 60)
    return StepResponse(error, record["fref"], step_s, 1 / (float(record["fcw"]) * FREF_HZ))


def main():
    """The model's side alone, under signoff's environment, against a step given in ps."""
    parser = argparse.ArgumentParser(description="The model's response to the loop bench's phase step.")
    parser.add_argument("--step-ps", type=float, required=True, help="reference phase step in ps, later positive")
    parser.add_argument("--window", type=int, default=11, help="edges of the window printed")
    parser.add_argument("--step-edge", type=int, default=2, help="index of the step's edge in the window")
    args = parser.parse_args()
    try:
        setup = knipl.setup_from_environment()
    except ModelError as error:
        raise MeasureError(str(error)) from None
    response = step_model(setup, args.step_ps * 1e-12)
    edges = response.fref[STEP_CYCLE - args.step_edge:STEP_CYCLE - args.step_edge + args.window]
    response(edges, args.step_edge)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop_model: {error}", file=sys.stderr)
        sys.exit(1)
