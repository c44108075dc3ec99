# ============================================================================
#  test_loop_response.py  z-domain loop check on loops with known answers
# ============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from loop_response import (FREF_HZ, ResponseError, bandwidth_hz, closed_loop, code_delay, frequency_grid,  # noqa: E402
                           peaking_db, pole_radius, stable_limit)


def first_order_bandwidth(alpha):
    """-3 dB point of H = a z^-1 / (1 - (1 - a) z^-1), where |H|^2 = 10^-0.3."""
    power = 10 ** -0.3
    cosine = (1 + (1 - alpha) ** 2 - alpha ** 2 / power) / (2 * (1 - alpha))
    return math.acos(cosine) / (2 * math.pi) * FREF_HZ


def test_first_order_loop_bandwidth():
    grid = frequency_grid()
    for alpha in (0.02, 0.08):
        response = closed_loop(grid, alpha, 0.0, 0.0, proportional_latency=0, integral_latency=0)
        assert bandwidth_hz(grid, response) == pytest.approx(first_order_bandwidth(alpha), rel=2e-4)
        assert -0.01 < peaking_db(response) <= 0.0


def test_gain_and_landing_move_the_bandwidth_the_right_way():
    grid = frequency_grid()
    widths = [bandwidth_hz(grid, closed_loop(grid, 12 / 256, 2 ** -12, 0.6, gain, proportional_latency=3,
                                             integral_latency=8))
              for gain in (0.9, 1.0, 1.1)]
    assert widths[0] < widths[1] < widths[2]
    assert widths[2] / widths[0] == pytest.approx(1.26, abs=0.03)
    late = peaking_db(closed_loop(grid, 12 / 256, 2 ** -12, 0.6, proportional_latency=6))
    early = peaking_db(closed_loop(grid, 12 / 256, 2 ** -12, 0.6, proportional_latency=2))
    assert late > early


def test_pole_radius_known_cases():
    assert pole_radius(0.3, 0, 0.0) == pytest.approx(0.7)
    assert pole_radius(1.2, 1, 0.0) == pytest.approx(math.sqrt(1.2))
    assert pole_radius(0.25, 1, 0.0) == pytest.approx(0.5, abs=1e-6)


def test_stable_limit_known_case():
    # e[k] = e[k-1] - a e[k-2] loses stability at a = 1
    assert stable_limit(1, 0.0) == pytest.approx(1.0, abs=1e-9)
    assert stable_limit(4, 0.6) < stable_limit(3, 0.6)


def test_bad_inputs_fail():
    grid = frequency_grid()
    response = closed_loop(grid, 0.05, 0.0, 0.0, proportional_latency=0, integral_latency=0)
    with pytest.raises(ResponseError):
        bandwidth_hz(grid[::-1], response[::-1])
    with pytest.raises(ResponseError):
        bandwidth_hz(grid[:100], response[:100])
    garbled = response.copy()
    garbled[5] = np.nan
    with pytest.raises(ResponseError):
        bandwidth_hz(grid, garbled)
    with pytest.raises(ResponseError):
        code_delay(np.array([1.0]), 3, 1.2)
