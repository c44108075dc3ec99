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
    assert settle.edge_time(time, [value], VDD) == pytest.approx(40e-12, rel=0.05)
    with pytest.raises(LoopError):
        settle.edge_time(time[:1500], [value[:1500]], VDD)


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


# ----------------------------------------------------------------------------
#  Divider delays from a waveform
# ----------------------------------------------------------------------------

def logic_wave(time, edges_up, edges_down):
    """A 0 to VDD signal with 20 ps ramps centred on the given edges."""
    value = np.zeros_like(time)
    for up in edges_up:
        value += VDD * np.clip((time - up) / 20e-12 + 0.5, 0, 1)
    for down in edges_down:
        value -= VDD * np.clip((time - down) / 20e-12 + 0.5, 0, 1)
    return value


def divider_wave():
    period = 0.5e-9
    time = np.arange(0, 12e-9, 1e-12)
    tank = np.sin(2 * np.pi * time / period)
    ckv_up = np.arange(24) * period + 0.33e-9
    ckv2_up, ckv2_down = np.arange(0, 24, 2) * period + 0.38e-9, np.arange(1, 24, 2) * period + 0.39e-9
    cnt_edges = ckv2_up + 0.12e-9
    clk1g_up, clk1g_down = ckv_up[::2] + 0.07e-9, ckv_up[1::2] + 0.08e-9
    strobes = np.array([1.3e-9, 4.3e-9, 7.3e-9, 10.3e-9])
    wave = {"time": time, "v(outp)": 1.8 + 0.4 * tank, "v(outn)": 1.8 - 0.4 * tank,
            "v(ckv)": logic_wave(time, ckv_up, ckv_up + period / 2),
            "v(ckv2)": logic_wave(time, ckv2_up, ckv2_down),
            "v(clk1g)": logic_wave(time, clk1g_up, clk1g_down),
            "v(xcnt.cnt0)": logic_wave(time, cnt_edges[::2], cnt_edges[1::2]),
            "v(cap_rise)": logic_wave(time, strobes, strobes + 1e-9),
            "v(cap_fall)": logic_wave(time, strobes + 0.25e-9, strobes + 1.25e-9),
            "v(count_rise0)": logic_wave(time, strobes[::2] + 0.09e-9, strobes[1::2] + 0.09e-9),
            "v(count_rise1)": logic_wave(time, strobes[1:2] + 0.09e-9, strobes[2:3] + 0.09e-9),
            "v(count_fall0)": logic_wave(time, strobes[::2] + 0.34e-9, strobes[1::2] + 0.34e-9),
            "v(count_rise2)": logic_wave(time, strobes[1::2] + 0.09e-9, strobes[2::2] + 0.09e-9),
            "v(count_fall2)": logic_wave(time, strobes[1::2] + 0.34e-9, strobes[2::2] + 0.34e-9)}
    return wave


def test_divider_delays_of_a_known_waveform():
    fitted = settle.fit_dividers(divider_wave(), VDD, 0.0, 12e-9, 0.5e-9)
    assert fitted["div_cml"]["rise_s"] == pytest.approx(0.38e-9, abs=2e-12)
    assert fitted["div_cml"]["fall_s"] == pytest.approx(0.39e-9, abs=2e-12)
    assert fitted["div_out"]["rise_s"] == pytest.approx(0.07e-9, abs=2e-12)
    assert fitted["div_out"]["fall_s"] == pytest.approx(0.08e-9, abs=2e-12)
    assert fitted["counter"]["count_s"] == pytest.approx(0.12e-9, abs=2e-12)
    assert fitted["counter"]["capture_s"] == pytest.approx(0.09e-9, abs=2e-12)


def test_the_capture_is_read_from_bit_2_where_bits_0_and_1_stay():
    wave = divider_wave()
    for bit in ("v(count_rise0)", "v(count_rise1)", "v(count_fall0)"):
        wave[bit] = np.zeros_like(wave["time"])
    fitted = settle.fit_dividers(wave, VDD, 0.0, 12e-9, 0.5e-9)
    assert fitted["counter"]["capture_s"] == pytest.approx(0.09e-9, abs=2e-12)
    assert fitted["counter"]["edge_s"] == pytest.approx(16e-12, abs=1e-12)


def test_a_counter_that_never_captures_fails():
    wave = divider_wave()
    for bit in ("v(count_rise0)", "v(count_rise1)", "v(count_fall0)", "v(count_rise2)", "v(count_fall2)"):
        wave[bit] = np.zeros_like(wave["time"])
    with pytest.raises(LoopError):
        settle.fit_dividers(wave, VDD, 0.0, 12e-9, 0.5e-9)
