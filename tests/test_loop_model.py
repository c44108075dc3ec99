# ============================================================================
#  test_loop_model.py     Model step against the loop bench's window
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import loop  # noqa: E402
import loop_model  # noqa: E402
from loopwave import oscillator_phase, phase_error  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.cases import Reference  # noqa: E402
from model.waveform import ModelError  # noqa: E402
from test_loop import START, STEP_AT, figures_of, synthetic_run  # noqa: E402
from test_loopwave import FCW, FREF_HZ, closed_loop  # noqa: E402

PERIOD_S = 1 / (FCW * FREF_HZ)
STEP_S   = 60e-12
SETTLED  = 12
AFTER    = 14


@pytest.fixture
def short_case(monkeypatch):
    """A model record of SETTLED cycles before the step and AFTER from it."""
    monkeypatch.setattr(loop_model, "STEP_CYCLE", SETTLED)
    monkeypatch.setattr(loop_model, "AFTER_CYCLES", AFTER)
    monkeypatch.setattr(loop_model, "SETTLED_CYCLES", 8)


def model_record(gain=1.0, step_s=STEP_S, **changes):
    """The model's record of the designed loop, FREF stepping later on cycle SETTLED, with its FREF edges
    and its CKV phase at them."""
    fref, ckv, _, _ = closed_loop(gain=gain, cycles=SETTLED + AFTER - 1, step_at=SETTLED, step_s=step_s, latency=4,
                                  landing=0.55)
    size = SETTLED + AFTER
    record = {"n": np.arange(size), "fref": fref, "present": np.ones(size, int), "fcw": np.asarray(FCW),
              "phase_fref": oscillator_phase(ckv, fref), "gear": np.full(size, 3), "locked": np.ones(size, int)}
    record.update(changes)
    return record


def response(record, step_s=STEP_S):
    return loop_model.StepResponse(loop_model.model_error(record), record["fref"], step_s, PERIOD_S)


# ----------------------------------------------------------------------------
#  Case
# ----------------------------------------------------------------------------

def test_the_case_steps_the_reference_as_the_bench_does():
    case = loop_model.step_case(1.8, 27.0, 42e-12)
    assert case["fcw"] == loop.FCW and case["cycles"] == loop_model.STEP_CYCLE + loop_model.AFTER_CYCLES
    reference = Reference(case)
    step = loop_model.STEP_CYCLE
    assert reference.displacement(step - 1) == 0.0 and reference.displacement(step) == pytest.approx(42e-12)

    edges, step_at = loop.reference_edges(42e-12)
    assert np.diff(edges)[step_at - 1] - 1 / FREF_HZ == pytest.approx(42e-12, abs=1e-16)
    assert reference.edge(step) - reference.edge(step - 1) == pytest.approx(np.diff(edges)[step_at - 1], abs=1e-16)


def test_the_model_error_counts_as_the_bench(short_case):
    record = model_record()
    fref, ckv, _, _ = closed_loop(cycles=SETTLED + AFTER - 1, step_at=SETTLED, step_s=STEP_S, latency=4, landing=0.55)
    bench = phase_error(fref, ckv, FCW, 0)
    model = loop_model.model_error(record)
    assert model - model[0] == pytest.approx(bench - bench[0], abs=1e-9)
    # a later FREF edge finds the oscillator ahead of the reference phase
    assert model[SETTLED] - model[SETTLED - 1] == pytest.approx(-STEP_S / PERIOD_S, rel=0.05)


# ----------------------------------------------------------------------------
#  Alignment
# ----------------------------------------------------------------------------

def test_the_window_takes_the_model_edges_around_the_step(short_case):
    record = model_record()
    error = loop_model.model_error(record)
    window = record["fref"][SETTLED - 2:SETTLED + 9] + 3e-9
    assert response(record)(window, 2) == pytest.approx(error[SETTLED - 2:SETTLED + 9])
    assert response(record)(window[1:], 1) == pytest.approx(error[SETTLED - 1:SETTLED + 9])


def test_a_window_shifted_off_the_step_fails(short_case):
    record = model_record()
    window = record["fref"][SETTLED - 3:SETTLED + 8]
    with pytest.raises(MeasureError):
        response(record)(window, 2)


def test_a_window_past_the_model_fails(short_case):
    record = model_record()
    window = SETTLED * 1e-8 + np.arange(AFTER + 3) * 1e-8
    with pytest.raises(MeasureError):
        response(record)(window, 2)


def test_the_known_closed_run_matches_the_same_model(short_case, capsys):
    figures = figures_of(*synthetic_run())
    mismatch = {}
    for gain in (1.0, 3.0):
        loop.report_figures({"tdc_period_steps": 40}, STEP_AT, figures, 10, response(model_record(gain)))
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
        mismatch[gain] = float(printed["step_mismatch_pct"])
    assert figures["window"].start == START
    assert mismatch[1.0] < 1.0 and mismatch[3.0] > 20


# ----------------------------------------------------------------------------
#  Bad results
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"phase_fref": np.full(SETTLED + AFTER, np.nan)},
    {"present": np.r_[np.ones(SETTLED + 2, int), 0, np.ones(AFTER - 3, int)]},
    {"n": np.arange(SETTLED + AFTER - 1)},
])
def test_a_garbled_record_fails(short_case, change):
    with pytest.raises(MeasureError):
        loop_model.model_error(model_record(**change))


def test_a_record_without_phase_fails(short_case):
    record = model_record()
    del record["phase_fref"]
    with pytest.raises(MeasureError):
        loop_model.model_error(record)


def test_a_model_not_settled_at_the_step_fails(short_case):
    record = model_record(gear=np.r_[np.full(SETTLED - 3, 3), np.full(3 + AFTER, 2)])
    with pytest.raises(MeasureError):
        loop_model.check_settled(record, loop_model.model_error(record))
    record = model_record()
    error = loop_model.model_error(record)
    error[SETTLED - 4] += 30e-12 / PERIOD_S
    with pytest.raises(MeasureError):
        loop_model.check_settled(record, error)
    loop_model.check_settled(record, loop_model.model_error(record))


def stubbed_model(monkeypatch, results):
    """step_model with the RTL build, the block runs and the cocotb run replaced, the last by results
    (a dict of cases, or a ModelError to raise)."""
    def simulate(folder, parameters, plan, runner):
        if isinstance(results, ModelError):
            raise results
        return results

    monkeypatch.setattr(loop_model.run, "build", lambda folder: None)
    monkeypatch.setattr(loop_model.knipl, "measure_blocks", lambda *args, **kwargs: ({}, {}))
    monkeypatch.setattr(loop_model.run, "simulate", simulate)


@pytest.mark.parametrize("results", [{}, {"other": {}}, ModelError("the cocotb run failed (exit 1)")])
def test_a_missing_model_result_fails_the_bench(tmp_path, monkeypatch, results):
    stubbed_model(monkeypatch, results)
    setup = {"folder": tmp_path, "header": "h.spice", "netlist": "n.spice", "vdd": 1.8, "temp": 27.0}
    with pytest.raises(MeasureError):
        loop_model.step_model(setup, 52e-12)
