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


# ----------------------------------------------------------------------------
#  Loop fitted to tones
# ----------------------------------------------------------------------------

TONES_HZ = np.array([4, 6, 8, 10, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 52, 58, 66, 80, 104]) * 100e6 / 4096


@pytest.mark.parametrize("alpha, rho, latency", [(3 * 2 ** -6, 2 ** -11, 2), (11 * 2 ** -8, 2 ** -12, 4)])
def test_a_known_loop_is_recovered_from_its_tones(alpha, rho, latency):
    h = noise_loop.closed_loop(TONES_HZ, alpha, rho, latency, land=0.3)
    loop, deviation = noise_loop.fit_tones(TONES_HZ, h)
    assert deviation < 1e-6
    assert (loop["alpha"], loop["rho"], loop["latency"]) == (pytest.approx(alpha), pytest.approx(rho), latency)
    # the fit extends the loop beyond the tones
    wide = np.array([1e4, 20e6, 49e6])
    assert np.allclose(noise_loop.transfer(loop, wide), noise_loop.closed_loop(wide, alpha, rho, latency, 0.3),
                       atol=1e-6)


def test_noisy_tones_give_a_loop_of_the_same_bandwidth():
    h = noise_loop.closed_loop(TONES_HZ, 3 * 2 ** -6, 2 ** -11, 2, land=0.3)
    noisy = h * (1 + 0.02 * np.random.default_rng(3).standard_normal(TONES_HZ.size))
    loop, deviation = noise_loop.fit_tones(TONES_HZ, noisy)
    assert 0.01 < deviation < 0.08
    fitted = noise_loop.transfer(loop, GRID)
    assert noise_loop.bandwidth_hz(GRID, fitted) == pytest.approx(
        noise_loop.bandwidth_hz(GRID, noise_loop.transfer(noise_loop.FIRST_CUT, GRID)), rel=0.05)


def test_tones_that_no_loop_gives_fail():
    with pytest.raises(NoiseError):
        noise_loop.fit_tones(TONES_HZ[:3], np.ones(3) * 0.5)
    with pytest.raises(NoiseError):
        noise_loop.fit_tones(TONES_HZ, np.full(TONES_HZ.size, np.nan))
    # a response that rises with frequency is no low-pass loop
    rising = -0.5 * TONES_HZ / TONES_HZ[0]
    _, deviation = noise_loop.fit_tones(TONES_HZ, rising)
    assert deviation > 1


def test_fitted_loop_is_evaluated_on_the_grid_and_a_poor_fit_fails():
    h = noise_loop.closed_loop(TONES_HZ, 3 * 2 ** -6, 2 ** -11, 2, land=0.3)
    loop = noise_loop.fitted_loop(TONES_HZ, h, GRID, 0.1)
    assert loop["transfer"].shape == GRID.shape and loop["deviation"] < 1e-6
    assert abs(loop["transfer"][0] - 1) < 1e-3
    with pytest.raises(NoiseError, match="misses a tone"):
        noise_loop.fitted_loop(TONES_HZ, h * (1 + 0.3 * np.cos(np.arange(TONES_HZ.size))), GRID, 0.1)


@pytest.mark.parametrize("rho", [2 ** -11, 2 ** -12])
def test_ramp_lag_matches_a_simulated_loop(rho):
    alpha, ramp, latency = 3 * 2 ** -6, 2e-6, 2
    output, integral, errors = 0.0, 0.0, []
    for n in range(60000):
        errors.append(0.5 * ramp * n * n - output)
        seen = errors[n - latency] if n >= latency else 0.0
        integral += rho * seen
        output += alpha * seen + integral
    assert errors[-1] == pytest.approx(noise_loop.ramp_lag_periods(ramp, rho), rel=0.01)
    with pytest.raises(NoiseError):
        noise_loop.ramp_lag_periods(ramp, 0.0)
