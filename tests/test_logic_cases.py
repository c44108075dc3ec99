# ============================================================================
#  test_logic_cases.py    Logic bench checks on synthetic records
# ============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "benches")]

import logic  # noqa: E402
import logic_cases as cases  # noqa: E402
from model import ports  # noqa: E402
from model.cases import FIRST_EDGE_S, FREF_HZ  # noqa: E402
from model.waveform import ModelError  # noqa: E402

FCW = 20.0
RELEASE = 4


def record(error_s, fcw=FCW, en_from=None, missing=(), held_ppm=0.0):
    """A run whose CKV phase error against FCW is error_s (seconds, one a cycle), with the reference missing
    over the given cycles, where the output runs held_ppm off."""
    error_s = np.asarray(error_s, float)
    size = error_s.size
    n = np.arange(size)
    present = np.ones(size, int)
    for start, stop in missing:
        present[start:stop] = 0
    increment = np.full(size, fcw)
    increment[~present.astype(bool)] *= 1 + held_ppm * 1e-6
    phase = np.concatenate([[0.0], np.cumsum(increment[1:])]) + error_s * fcw * FREF_HZ
    nominal = FIRST_EDGE_S + n / FREF_HZ
    en = np.zeros(size, int)
    if en_from is not None:
        en[en_from:] = 1
    found = {"n": n, "nominal": nominal, "present": present, "phase_nominal": phase, "phase_fref": phase,
             "fref": np.where(present == 1, nominal, np.nan), "ckr_fall": np.where(present == 1, nominal + 5.3e-9,
                                                                                   np.nan),
             "en": np.where(present == 1, en, -1), "gear": np.full(size, 3), "pvt": np.full(size, 13),
             "acq": np.full(size, 30), "cells": np.full(size, 8), "reg_address": np.full(size, -1),
             "reg_data": np.full(size, -1), "release_s": np.asarray(nominal[RELEASE] + 1.2e-9),
             "fcw": np.asarray(fcw)}
    found["cells"][::2] = 7                  # the modulator toggles, so the codes move every cycle
    return found


def settling(size, settle_cycle, start_s=300e-12):
    """An error that falls linearly from start_s to 25 ps and lies at 0 from settle_cycle on."""
    error = np.zeros(size)
    error[:settle_cycle] = np.linspace(start_s, 25e-12, settle_cycle)
    return error


# ----------------------------------------------------------------------------
#  Lock and the gate
# ----------------------------------------------------------------------------


def test_cold_start_lock_time_and_gate():
    run = record(settling(1400, 600), en_from=700)
    found = cases.cold_start(run, None)
    assert found["lock_us"] == pytest.approx((600 - RELEASE) / 100 - 0.0012, abs=1e-4)
    assert found["gate_open_us"] == pytest.approx((700 - RELEASE) / 100 - 0.0012, abs=1e-4)


def test_a_slow_lock_misses():
    with pytest.raises(cases.Miss, match="lock took 11.06"):
        cases.cold_start(record(settling(1500, 1110), en_from=1200), None)


def test_a_gate_opened_on_an_unlocked_oscillator_misses():
    with pytest.raises(cases.Miss, match="gate opened at cycle 300"):
        cases.cold_start(record(settling(1400, 600), en_from=300), None)


def test_a_gate_that_closes_misses_and_a_missing_cycle_does_not_count():
    run = record(settling(1400, 600), en_from=700, missing=[(900, 905)])
    cases.gate_open(run, 700, 1400)
    run["en"][1000] = 0
    with pytest.raises(cases.Miss, match="closed at cycle 1000"):
        cases.gate_open(run, 700, 1400)


def test_tracking_cells_at_a_rail_miss():
    run = record(settling(1400, 600), en_from=700)
    run["cells"][1200] = 15
    with pytest.raises(cases.Miss, match="outside 3 to 14"):
        cases.cold_start(run, None)


def test_a_gate_open_from_the_start_misses():
    run = record(settling(1400, 600), en_from=0)
    with pytest.raises(cases.Miss, match="lock count"):
        cases.cold_start(run, None)


def test_a_garbled_record_fails():
    run = record(settling(1400, 600), en_from=700)
    run["phase_nominal"][50] = np.nan
    with pytest.raises(ModelError):
        cases.cold_start(run, None)
    del run["phase_nominal"]
    with pytest.raises(KeyError):
        cases.cold_start(run, None)
    with pytest.raises(ModelError, match="no run"):
        cases.judge({}, None)


# ----------------------------------------------------------------------------
#  Calibration
# ----------------------------------------------------------------------------


def plant_oscillator(cell=5e-23):
    return {"inverse_square_cell": cell, "inverse_square_bits": [0.0] * 5 + [2e-22 * 2 ** b for b in range(6)]}


def calibrated(n_trk, ratio, status=0x20):
    run = record(settling(1400, 600), en_from=700)
    run["gear"][:500] = 2
    run["acq"][:450] = 30
    run["acq"][450:500] = 31
    run["reg_address"][1300] = ports.ADDRESS_STATUS
    run["reg_data"][1300] = status
    run["reg_address"][1301] = ports.ADDRESS_CAL
    run["reg_data"][1301] = (round(ratio * 64) << 16) | round(n_trk * 64)
    return run


def test_calibration_against_the_plant():
    frequency = FCW * FREF_HZ
    true_n = FREF_HZ / (0.5 * frequency ** 3 * 5e-23)
    plant = {"oscillator": plant_oscillator()}
    found = cases.calibration(1.0)(calibrated(true_n * 1.05, 4.0 * 1.1), plant)
    assert found["n_trk_true"] == pytest.approx(true_n)
    assert found["step_ratio_true"] == pytest.approx(2e-22 / 5e-23)

    # a gain of 0.8 has 1.25 times the cells per reference frequency
    assert cases.calibration(0.8)(calibrated(true_n * 1.25, 5.0), plant)["n_trk_true"] == pytest.approx(true_n * 1.25)
    with pytest.raises(cases.Miss, match="cells per reference"):
        cases.calibration(1.0)(calibrated(true_n * 2, 4.0), plant)
    with pytest.raises(cases.Miss, match="cells per reference"):
        cases.calibration(1.0)(calibrated(true_n / 2, 4.0), plant)
    with pytest.raises(cases.Miss, match="step ratio"):
        cases.calibration(1.0)(calibrated(true_n, 2.0), plant)
    with pytest.raises(cases.Miss, match="reported a failure"):
        cases.calibration(1.0)(calibrated(true_n, 4.0, status=0x40), plant)


def test_a_failed_calibration_must_be_flagged_and_keep_the_nominal_gains():
    plant = {"oscillator": plant_oscillator()}
    nominal = (ports.N_TRK_NOMINAL / 64, ports.STEP_RATIO_NOMINAL / 64)
    run = calibrated(*nominal, status=0x40)
    run["en"][:] = 0
    assert cases.calibration_fails(False)(run, plant)["largest_error_ps"] == pytest.approx(0, abs=0.1)
    run["en"][1000:] = 1
    with pytest.raises(cases.Miss, match="gate opened at cycle 1000"):
        cases.calibration_fails(False)(run, plant)
    with pytest.raises(cases.Miss, match="did not report"):
        cases.calibration_fails(False)(calibrated(*nominal, status=0x20), plant)
    with pytest.raises(cases.Miss, match="left nominal"):
        cases.calibration_fails(False)(calibrated(nominal[0] * 1.5, nominal[1], status=0x40), plant)


# ----------------------------------------------------------------------------
#  Missing reference
# ----------------------------------------------------------------------------


def gap_record(index, held_ppm, error=None):
    starts = cases.gap_starts()
    start, length = starts[index]
    size = starts[index + 1][0] + 10 if index + 1 < len(starts) else start + cases.GAP_SPACING
    run = record(np.full(size, 5e-12) if error is None else error, fcw=20.01, en_from=500,
                 missing=[(start, start + length)], held_ppm=held_ppm)
    return run, start, length


def test_holdover_from_the_held_edges():
    plant = {"code_delays": {"pvt": 0.2e-9, "acq": 0.2e-9, "cells": 0.3e-9}}
    run, start, _ = gap_record(8, 120.0)
    found = cases.gap(8)(run, plant)
    assert found["holdover_ppm"] == pytest.approx(120, rel=0.02)
    assert found["relock_us"] == 0
    # the cells moved at the last loop clock before the gap, so the codes froze within that period
    assert 0 < found["freeze_periods"] < 1
    run, _, _ = gap_record(8, 600.0)
    with pytest.raises(cases.Miss, match="600 ppm"):
        cases.gap(8)(run, plant)


def test_a_relock_that_does_not_hold_before_the_next_gap_misses():
    start, length = cases.gap_starts()[6]
    size = cases.gap_starts()[7][0] + 10
    error = np.full(size, 5e-12)
    back = start + length
    error[back + 1:back + 1051] = 60e-12
    run, _, _ = gap_record(6, 0.0, error)
    with pytest.raises(cases.Miss, match="stays under 20 ps for only"):
        cases.gap(6)(run, {"code_delays": {"pvt": 0.0, "acq": 0.0, "cells": 0.0}})


def test_a_record_without_the_gap_fails():
    run = record(np.full(cases.gap_starts()[1][0] + 10, 5e-12), fcw=20.01, en_from=500)
    with pytest.raises(ModelError, match="does not hold the gap"):
        cases.gap(0)(run, {"code_delays": {"pvt": 0.0, "acq": 0.0, "cells": 0.0}})


def test_a_gap_before_lock_keeps_the_gate_shut():
    start, back = cases.ACQUISITION_GAP
    error = settling(1600, back + 400)
    run = record(error, fcw=20.01, en_from=back + 500, missing=[(start, back)])
    found = cases.acquisition_gap(run, None)
    assert found["lock_us"] == pytest.approx(4.0, abs=1e-6)
    assert found["gate_open_us"] == pytest.approx(5.0, abs=1e-6)
    run["en"][100:start] = 1
    with pytest.raises(cases.Miss, match="gate opened at cycle 100"):
        cases.acquisition_gap(run, None)


# ----------------------------------------------------------------------------
#  Events after lock
# ----------------------------------------------------------------------------


def test_the_largest_error_after_an_event_in_either_order():
    start, stop = 1000, 2500
    for first, second in ((40e-12, -70e-12), (-70e-12, 40e-12)):
        error = np.full(stop, 2e-12)
        error[start + 10] = first
        error[start + 400] = second
        found = cases.event_held(start, stop)(record(error, en_from=700), None)
        assert found["largest_error_ps"] == pytest.approx(72, abs=0.5)
    error[start + 600] = 120e-12
    with pytest.raises(cases.Miss, match="reached 118"):
        cases.event_held(start, stop)(record(error, en_from=700), None)


def relock_record(outside_cycles):
    size = cases.LOCKED + 1300
    error = np.zeros(size)
    error[cases.LOCKED:cases.LOCKED + outside_cycles] = 200e-12
    settle = cases.LOCKED + outside_cycles
    error[settle:settle + 300] = np.linspace(90e-12, 0, 300)
    run = record(error, fcw=20.01, en_from=700)
    run["gear"][cases.LOCKED + 10:cases.LOCKED + 150] = 2
    return run


def test_relock_after_a_phase_step():
    found = cases.relock(relock_record(20), None)
    assert found["relock_us"] == pytest.approx(2.53, abs=0.005)
    with pytest.raises(cases.Miss, match="never held"):
        cases.relock(relock_record(3), None)
    run = relock_record(20)
    run["pvt"][cases.LOCKED + 50:] = 14
    with pytest.raises(cases.Miss, match="PVT"):
        cases.relock(run, None)
    run = relock_record(20)
    run["gear"][:] = 3
    with pytest.raises(cases.Miss, match="re-acquire"):
        cases.relock(run, None)


def test_lock_after_an_fcw_write():
    n, fcw = cases.FCW_WRITES[0]
    stop = cases.FCW_WRITES[1][0]
    error = np.zeros(stop)
    error[n:n + 500] = 80e-12
    found = cases.fcw_write(0)(record(error, fcw=fcw, en_from=700), None)
    assert found["relock_us"] == pytest.approx(5.0, abs=0.01)
    error[n:n + 1100] = 80e-12
    with pytest.raises(cases.Miss, match="took 11.00 us"):
        cases.fcw_write(0)(record(error, fcw=fcw, en_from=700), None)


def test_an_acquisition_code_at_its_end_misses():
    run = record(np.full(2500, 2e-12), en_from=700)
    run["acq"][1800] = 63
    with pytest.raises(cases.Miss, match="end of its range"):
        cases.event_held(1000, 2500)(run, None)


def test_a_refused_fcw_must_leave_the_phase():
    n = cases.FCW_WRITES[-1][0]
    error = np.full(n + 500, 3e-12)
    run = record(error, fcw=19.5, en_from=700)
    run["reg_address"][-5] = ports.ADDRESS_STATUS
    run["reg_data"][-5] = 1 << 8
    assert cases.fcw_refused(run, None)["largest_error_ps"] == pytest.approx(0, abs=0.01)
    error[n + 100] = 30e-12
    with pytest.raises(cases.Miss, match="moved the phase by 27"):
        cases.fcw_refused(record(error, fcw=19.5, en_from=700) | {"reg_address": run["reg_address"],
                                                                  "reg_data": run["reg_data"]}, None)
    run["reg_data"][-5] = 0
    with pytest.raises(cases.Miss, match="not flagged"):
        cases.fcw_refused(run, None)


# ----------------------------------------------------------------------------
#  Plant and reset test
# ----------------------------------------------------------------------------


def test_the_reset_count_is_read_and_a_garbled_log_fails(tmp_path, monkeypatch):
    def fake(stdout):
        def run(command, **_):
            return subprocess.CompletedProcess(command, 0, stdout if command[0] == "vvp" else "", "")
        return run

    monkeypatch.setattr(logic.subprocess, "run", fake("logic.unknown_outputs = 3\nPASS\n"))
    assert logic.reset_test(tmp_path) == 3
    monkeypatch.setattr(logic.subprocess, "run", fake("logic.unknown_outputs = many\n"))
    with pytest.raises(ModelError):
        logic.reset_test(tmp_path)
    monkeypatch.setattr(logic.subprocess, "run", fake(""))
    with pytest.raises(ModelError):
        logic.reset_test(tmp_path)


# ----------------------------------------------------------------------------
#  Plant
# ----------------------------------------------------------------------------

def measured_plant(offset_rise_ps, decision_rise_ps, period_ps=500.0):
    return {"tdc": {"offset_rise_s": offset_rise_ps * 1e-12, "offset_fall_s": (offset_rise_ps - 11.0) * 1e-12},
            "retimer": {"decision_rise_s": decision_rise_ps * 1e-12, "period_s": period_ps * 1e-12}}


def test_a_tdc_without_the_replica_is_moved_onto_the_decision():
    measured = measured_plant(-54.8, 74.7)
    found = cases.plant(measured)
    assert measured["tdc"]["offset_rise_s"] == pytest.approx(-54.8e-12)
    assert found["tdc"]["offset_rise_s"] == pytest.approx(74.7e-12)
    assert found["tdc"]["offset_fall_s"] == pytest.approx(63.7e-12)
    assert cases.replica_shift(measured_plant(-54.8, 74.7)) == pytest.approx(129.5e-12)
    assert cases.replica_shift(measured_plant(154.8, 74.7)) == pytest.approx(-80.1e-12)


def test_a_tdc_with_the_replica_keeps_its_own_thresholds():
    for offset, decision in ((70.0, 74.7), (80.0, 74.7), (30.0, 74.7)):
        measured = measured_plant(offset, decision)
        assert cases.replica_shift(measured) == 0.0
        assert cases.plant(measured)["tdc"] == measured["tdc"]
    # the tolerance follows the period: 60 ps off is inside a 0.1 period of 700 ps, outside one of 500 ps
    assert cases.replica_shift(measured_plant(14.7, 74.7, 700.0)) == 0.0
    assert cases.replica_shift(measured_plant(14.7, 74.7, 500.0)) == pytest.approx(60e-12)


def test_a_plant_without_its_figures_fails():
    with pytest.raises(KeyError):
        cases.plant({"tdc": {"offset_rise_s": 0.0, "offset_fall_s": 0.0}})
    with pytest.raises(ModelError):
        cases.plant(measured_plant(float("nan"), 74.7))
