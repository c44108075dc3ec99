# ============================================================================
#  test_noise_loop.py     Closed-loop transfer of the noise estimate
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import noise_loop  # noqa: E402
from model.isf import NoiseError  # noqa: E402

GRID = np.logspace(4, np.log10(49.9e6), 20000)


def test_present_coefficients_give_the_planned_bandwidth_and_peaking():
    h = noise_loop.transfer(noise_loop.TRACKING, GRID)
    assert 0.95e6 < noise_loop.bandwidth_hz(GRID, h) < 1.02e6
    assert 0.7 < noise_loop.peaking_db(h) < 0.95
    low = noise_loop.transfer({**noise_loop.TRACKING, "gain": 0.9}, GRID)
    high = noise_loop.transfer({**noise_loop.TRACKING, "gain": 1.1}, GRID)
    assert 0.85e6 < noise_loop.bandwidth_hz(GRID, low) < noise_loop.bandwidth_hz(GRID, high) < 1.15e6


def test_first_cut_coefficients_give_its_bandwidth_and_peaking():
    h = noise_loop.transfer(noise_loop.FIRST_CUT, GRID)
    assert 1.0e6 < noise_loop.bandwidth_hz(GRID, h) < 1.07e6
    assert 1.1 < noise_loop.peaking_db(h) < 1.35


def test_the_loop_follows_the_reference_inside_and_rejects_it_outside():
    h = noise_loop.transfer(noise_loop.TRACKING, np.array([1e4, 20e6]))
    assert abs(h[0] - 1) < 3e-3
    assert abs(h[1]) < 0.1
    assert abs(1 - h[1]) == pytest.approx(1, abs=0.1)


def test_a_measured_transfer_is_interpolated_on_its_own_points():
    frequency = np.logspace(3, 8, 50)
    h = 1 / (1 + 1j * frequency / 1e6)
    again = noise_loop.transfer({"frequency_hz": frequency, "transfer": h}, frequency[10:40])
    assert np.allclose(again, h[10:40])


def test_a_measured_transfer_must_cover_the_grid_and_be_finite():
    frequency = np.logspace(5, 7, 20)
    h = 1 / (1 + 1j * frequency / 1e6)
    with pytest.raises(NoiseError):
        noise_loop.transfer({"frequency_hz": frequency, "transfer": h}, np.array([1e4, 1e6]))
    bad = h.copy()
    bad[3] = np.nan
    with pytest.raises(NoiseError):
        noise_loop.transfer({"frequency_hz": frequency, "transfer": bad}, np.array([1e6]))
    with pytest.raises(NoiseError):
        noise_loop.transfer({"frequency_hz": frequency[:-1], "transfer": h}, np.array([1e6]))


def test_an_incomplete_analytic_loop_fails():
    with pytest.raises(NoiseError):
        noise_loop.transfer({"alpha": 0.04, "rho": 2 ** -12}, GRID)
    with pytest.raises(NoiseError):
        noise_loop.transfer({"alpha": 0.04, "rho": 2 ** -12, "latency": 0}, GRID)
