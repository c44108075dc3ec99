# ============================================================================
#  test_model_cocotb.py   The RTL on the model's edges, short runs
# ============================================================================

import shutil

import numpy as np
import pytest

from model import ports, run
from model.waveform import ModelError
from test_model_edges import oscillator_parameters

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("verilator") is None,
                                reason="Icarus or Verilator is not installed")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """One Verilator build for the module's runs, which share its folder."""
    folder = tmp_path_factory.mktemp("logic")
    return folder, run.build(folder)


def parameters():
    clocks = {f"{name}_{kind}": value for name in ("ckv_rise", "ckv_fall", "ckv2", "clk1g")
              for kind, value in (("delay_s", 100e-12), ("delay_per_v", 0.0))}
    return {"oscillator": oscillator_parameters(2.02e9), "clocks": clocks,
            "code_delays": {"pvt": 0.2e-9, "acq": 0.2e-9, "cells": 0.2e-9},
            "tdc": {"step_s": 8.3e-12, "offset_rise_s": 65e-12, "offset_fall_s": 65e-12, "levels": 88},
            "retimer": {"decision_rise_s": 75e-12, "decision_fall_s": 30e-12, "cap_rise_delay_s": 147e-12,
                        "cap_fall_delay_s": 131e-12, "ckr_delay_s": 185e-12, "ckr_fall_delay_s": 275e-12},
            "counter": {"count_delay_s": 83e-12}}


def short_case(cycles=40, missing=()):
    return {"name": "short", "fcw": 20.0, "cycles": cycles, "vdd": [[0.0, 1.8]], "temp": [[0.0, 27.0]],
            "missing": list(missing)}


def test_logic_leaves_reset_and_moves_the_codes(built):
    results = run.simulate(built[0], parameters(), [short_case()], built[1])
    record = results["short"]
    assert record["n"].size == 40
    assert np.all(record["gear"][:4] == 0)
    assert record["gear"][-1] == 1                     # the PVT gear follows reset
    assert np.ptp(record["pvt"]) > 0                   # and moves the PVT code
    # every capture pair differs by at most one count, as the two strobes lie half a period apart
    rise, fall = record["cap_rise"].astype(int), record["cap_fall"].astype(int)
    assert np.all(np.isin((fall - rise) % 64, [0, 1]))


def test_a_missing_reference_stops_ckr(built):
    results = run.simulate(built[0], parameters(), [short_case(30, missing=[[20, 25]])], built[1])
    record = results["short"]
    assert np.all(np.isnan(record["ckr"][20:25]))
    assert np.all(record["present"][20:25] == 0)
    assert np.all(np.isfinite(record["ckr"][25:]))


def test_a_broken_plan_fails(built):
    broken = parameters()
    del broken["tdc"]
    with pytest.raises(ModelError):
        run.simulate(built[0], broken, [short_case()], built[1])


def test_icarus_and_verilator_give_the_same_record(built, tmp_path):
    """The bench runs the RTL in Verilator for speed. Both simulators must close the same loop, from reset
    through the gears into tracking, with a supply step and a temperature ramp."""
    case = {"name": "both", "fcw": 20.01, "cycles": 700, "vdd": [[0.0, 1.8], [6e-6, 1.8], [6.0001e-6, 1.85]],
            "temp": [[0.0, 27.0], [1e-6, 27.0], [7e-6, 60.0]]}
    fast = run.simulate(built[0], parameters(), [case], built[1])["both"]
    plain = run.simulate(tmp_path, parameters(), [case], run.build(tmp_path, "icarus"))["both"]
    assert fast["gear"][-1] == 3
    for key, value in plain.items():
        assert np.array_equal(value, fast[key], equal_nan=True), key


def test_ckv32_runs_through_a_gap_and_the_register_port_answers(built):
    plain = short_case(110, missing=[[30, 35]])
    case = dict(plain, name="written", writes=[[50, ports.ADDRESS_FCW, ports.fcw_word(20.5)]])
    results = run.simulate(built[0], parameters(), [plain, case], built[1])
    record = results["written"]

    # CKV/32 toggles twice in 32 CKV periods, present reference or not
    per_cycle = np.diff(record["ckv32_edges"])
    expected = 2 * 2.02e9 / 32 / 100e6
    assert np.all(np.abs(per_cycle - expected) <= 1)
    assert np.all(np.abs(per_cycle[30:35] - expected) <= 1)

    # status reads back once its address has been presented, and the FCW write restarts the PVT gear
    reads = record["reg_address"] == ports.ADDRESS_STATUS
    assert np.count_nonzero(reads) > 5
    assert np.all(record["reg_data"][reads][-3:] >= 0)
    assert record["reg_address"][50] == ports.ADDRESS_FCW
    assert results["short"]["gear"][-1] == 2 and record["gear"][-1] == 1
