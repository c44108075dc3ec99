# ============================================================================
#  test_noise_decks.py    Reading the noise decks' outputs
# ============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import noise_decks  # noqa: E402
from model.isf import NoiseError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
#  Noise plots
# ----------------------------------------------------------------------------

def test_every_plot_of_a_raw_file_is_read():
    plots = noise_decks.read_raw(CASES / "noise_two_plots.rawtext")
    assert len(plots) == 2
    assert plots[0]["frequency"].tolist() == [1e3, 1e4, 1e5]
    assert plots[1]["frequency"].tolist() == [2e9]
    assert plots[1]["onoise_r.xcoil.r1"][0] == pytest.approx(4e-13)


def test_the_total_is_the_square_of_the_output_density():
    plot = noise_decks.read_raw(CASES / "noise_two_plots.rawtext")[1]
    assert noise_decks.checked_total(plot)[0] == pytest.approx((2e-12) ** 2 * 2 + (4e-13) ** 2, rel=1e-9)


def test_a_negative_source_fails():
    with pytest.raises(NoiseError, match="negative"):
        noise_decks.checked_total(noise_decks.read_raw(CASES / "noise_negative_source.rawtext")[0])


def test_sources_that_do_not_add_up_fail():
    with pytest.raises(NoiseError, match="add up"):
        noise_decks.checked_total(noise_decks.read_raw(CASES / "noise_unbalanced.rawtext")[0])


def test_a_missing_or_cut_raw_file_fails():
    with pytest.raises(NoiseError):
        noise_decks.read_raw(CASES / "no_such_file.rawtext")
    with pytest.raises(NoiseError):
        noise_decks.read_raw(CASES / "noise_missing_values.rawtext")


def test_a_noise_run_with_too_few_plots_fails():
    plots = noise_decks.read_raw(CASES / "noise_two_plots.rawtext")
    with pytest.raises(NoiseError):
        noise_decks.analyse_noise(plots, [{"phase": 0.0, "outp": 1.8, "outn": 1.8}])


# ----------------------------------------------------------------------------
#  TDC code and instance
# ----------------------------------------------------------------------------

def test_tdc_step_is_the_period_over_the_levels_of_one_period():
    uneven = [0] * 8 + [1] * 28 + [0] * 32 + [1] * 20
    assert noise_decks.tdc_step(uneven, 510e-12) == pytest.approx(510e-12 / 60)
    # high runs of 23 and low runs of 31: each adjacent pair is one period of 54 levels
    three = [0] * 4 + [1] * 23 + [0] * 31 + [1] * 23 + [0] * 7
    assert noise_decks.tdc_step(three, 540e-12) == pytest.approx(10e-12)
    single = [0] * 20 + [1] * 30 + [0] * 38
    assert noise_decks.tdc_step(single, 510e-12) == pytest.approx(255e-12 / 30)


def test_tdc_code_with_bubbles_or_one_edge_fails():
    with pytest.raises(NoiseError, match="bubbles"):
        noise_decks.tdc_step([0] * 8 + [1] * 30 + [0, 1] + [0] * 28 + [1] * 20, 510e-12)
    with pytest.raises(NoiseError):
        noise_decks.tdc_step([0] * 40 + [1] * 48, 510e-12)


def test_tdc_is_connected_by_port_name():
    text, outputs = noise_decks.tdc_instance(CASES / "noise_tdc.sp")
    assert text.split("\n")[0] == "xtdc fref ckv arm " + " ".join(f"q{k}" for k in range(17, -1, -1)) + " vdd_tdc 0 tdc"
    assert outputs[0] == "q0" and outputs[-1] == "q17"
    assert "set qnodes = ( q0 q1 q2" in text


def test_tdc_with_a_port_the_bench_does_not_drive_fails():
    with pytest.raises(NoiseError):
        noise_decks.tdc_instance(CASES / "noise_tdc_extra_port.sp")
    with pytest.raises(NoiseError):
        noise_decks.tdc_instance(CASES / "noise_two_plots.rawtext")


# ----------------------------------------------------------------------------
#  Supply pushing and the reference-rate current
# ----------------------------------------------------------------------------

def step_response(fast, late, step_at=25e-9):
    middle = np.arange(5e-9, 50e-9, 0.5e-9)
    t = middle - step_at
    drift = 2e9 + 1e12 * (middle - 5e-9)
    shape = np.where(t > 0, late + (fast - late) * np.exp(-np.clip(t, 0, None) / 6e-9) * (t < 8e-9), 0.0)
    return middle, drift + 0.05 * shape


def test_pushing_is_read_soon_and_late_after_the_step_against_the_trend():
    middle, frequency = step_response(-15e6, -12e6)
    pushing = noise_decks.fit_pushing(middle, frequency, 25e-9, 0.05)
    assert pushing["late_hz_per_v"] == pytest.approx(-12e6, rel=1e-6)
    assert pushing["fast_hz_per_v"] < -12e6
    assert pushing["bound_hz_per_v"] == pytest.approx(abs(pushing["fast_hz_per_v"]))


def test_pushing_needs_the_whole_late_window():
    middle, frequency = step_response(-15e6, -12e6)
    with pytest.raises(NoiseError):
        noise_decks.fit_pushing(middle[middle < 40e-9], frequency[middle < 40e-9], 25e-9, 0.05)


def test_reference_harmonic_of_a_known_modulation_with_a_trend():
    middle = np.arange(0, 20e-9, 0.5e-9)
    average = 2e-3 + 1e5 * middle + 0.3e-3 * np.cos(2 * math.pi * 100e6 * middle + 0.4)
    assert noise_decks.reference_harmonic(middle, average, 5e-9) == pytest.approx(0.3e-3, rel=0.03)


def test_kicks_are_spread_in_phase_and_spaced_apart():
    kicks = noise_decks.kick_plan(12e-9, 508e-12)
    moments = np.array([k[0] for k in kicks])
    assert np.all(np.diff(moments) >= noise_decks.KICK_SPACING_S)
    phases = ((moments - 12e-9) / 508e-12) % 1
    outp = np.sort(phases[[k[1] == "outp" and abs(k[2]) < 30e-15 for k in kicks]])
    assert outp.size == noise_decks.KICKS_PER_NODE and np.diff(outp).max() < 0.1
    assert sum(k[2] > 0 for k in kicks) == sum(k[2] < 0 for k in kicks)


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise_decks.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(outp) v(outn)\n" + "0 1.8 1.8\n" * 4 + "1e-12 x 1.8\n" + "2e-12 1.8 1.8\n" * 4)
    with pytest.raises(NoiseError):
        noise_decks.read_wrdata(garbled)


def test_binary_plots_are_read_and_a_cut_one_fails():
    plots = noise_decks.read_raw(CASES / "noise_binary.rawtext")
    assert len(plots) == 2
    assert plots[1]["frequency"].tolist() == [1e3, 1e4]
    assert noise_decks.checked_total(plots[0]).tolist() == pytest.approx([9e-24, 4e-24])
    with pytest.raises(NoiseError, match="cut short"):
        noise_decks.read_raw(CASES / "noise_binary_cut.rawtext")
