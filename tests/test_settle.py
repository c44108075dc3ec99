# ============================================================================
#  test_settle.py         Stand-in fitting for the settling run
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle  # noqa: E402
from loop import LoopError  # noqa: E402

VDD = 1.8
DCO = {"base": 2.30e-19, "per_pvt": 1.2e-21, "per_acq": 9e-23, "per_cell": 1.8e-23, "push_hz_per_v": -5e6,
       "swing_v": 0.4}


# ----------------------------------------------------------------------------
#  Delays
# ----------------------------------------------------------------------------

def test_delays_follow_the_latest_cause():
    causes = np.arange(10) * 1e-9
    effects = causes + 120e-12
    assert settle.delays_after(causes, effects, 500e-12) == pytest.approx(np.full(10, 120e-12))
    assert settle.mean_delay("x", causes, effects, 500e-12) == pytest.approx(120e-12)


def test_a_swapped_edge_gives_another_delay():
    causes = np.arange(10) * 1e-9
    rising = causes + 120e-12
    falling = causes + 620e-12
    assert settle.mean_delay("rise", causes, rising, 1e-9) != pytest.approx(
        settle.mean_delay("fall", causes, falling, 1e-9), abs=100e-12)


def test_delays_need_edges_and_agreement():
    causes = np.arange(10) * 1e-9
    with pytest.raises(LoopError):
        settle.mean_delay("x", causes, causes[:2] + 50e-12, 500e-12)
    scattered = causes + np.where(np.arange(10) % 2, 50e-12, 300e-12)
    with pytest.raises(LoopError):
        settle.mean_delay("x", causes, scattered, 500e-12)


def test_edge_time_of_a_known_ramp():
    time = np.arange(0, 10e-9, 1e-12)
    phase = (time % 1e-9) / 1e-9
    # rises linearly over 50 ps, so 10% to 90% takes 40 ps
    value = VDD * np.clip(phase / 0.05, 0, 1) * (phase < 0.5)
    assert settle.edge_time(time, value, VDD) == pytest.approx(40e-12, rel=0.05)


# ----------------------------------------------------------------------------
#  Oscillator fit
# ----------------------------------------------------------------------------

def fine_settings(pvt=11):
    return [(pvt, 30, 4), (pvt, 30, 12), (pvt, 30, 8), (pvt, 28, 8), (pvt, 32, 8)]


def test_the_fit_returns_the_oscillator_it_was_made_from():
    settings = fine_settings()
    found = [settle.oscillator_hz(DCO, *setting) for setting in settings]
    fitted = settle.fit_oscillator(settings, found, DCO["push_hz_per_v"], DCO["swing_v"], DCO["per_pvt"])
    for name in ("base", "per_acq", "per_cell"):
        assert fitted[name] == pytest.approx(DCO[name], rel=1e-6)
    assert settle.oscillator_hz(fitted, 11, 31, 6.5) == pytest.approx(settle.oscillator_hz(DCO, 11, 31, 6.5))


def test_a_bank_of_the_wrong_sense_fails():
    settings = fine_settings()
    found = [settle.oscillator_hz(DCO, pvt, acq, 16 - cells) for pvt, acq, cells in settings]
    with pytest.raises(LoopError):
        settle.fit_oscillator(settings, found, 0.0, 0.4, DCO["per_pvt"])


def test_the_fit_needs_one_pvt_code():
    settings = fine_settings()[:-1] + [(12, 30, 8)]
    with pytest.raises(LoopError):
        settle.fit_oscillator(settings, np.full(5, 2e9), 0.0, 0.4, DCO["per_pvt"])


def test_presets_put_the_stand_in_on_the_target():
    target = settle.oscillator_hz(DCO, 11, 30, 9.3)
    acq, cells = settle.standin_presets(DCO, 11, target)
    assert settle.oscillator_hz(DCO, 11, acq, cells) == pytest.approx(target, rel=1e-9)
    assert abs(cells - 8) <= 3


def test_a_target_out_of_reach_fails():
    with pytest.raises(LoopError):
        settle.standin_presets(DCO, 11, 3e9)


def test_bridge_delays_leave_out_half_the_edge():
    fitted = {"dco": DCO,
              "div_cml": {"rise_s": 100e-12, "fall_s": 120e-12, "edge_s": 30e-12},
              "div_out": {"rise_s": 70e-12, "fall_s": 80e-12, "edge_s": 40e-12},
              "counter": {"count_s": 60e-12, "capture_s": 90e-12, "edge_s": 20e-12}}
    params = settle.standin_params(fitted, 25e-12, 1e-7)
    assert params["cml_rise"] == pytest.approx(84e-12)
    assert params["cml_fall"] == pytest.approx(104e-12)
    assert params["div_rise"] == pytest.approx(49e-12)
    assert params["capture_delay"] == pytest.approx(79e-12)
    assert params["per_cell"] == DCO["per_cell"]
