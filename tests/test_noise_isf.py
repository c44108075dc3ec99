# ============================================================================
#  test_noise_isf.py      ISF extraction and oscillator phase noise
# ============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import isf  # noqa: E402
from model.isf import NoiseError  # noqa: E402

F0 = 2e9
T0 = 1 / F0


def tank(duration=20e-9, step=2.5e-12, shift=None):
    """A 2 GHz differential sine; shift = (time, seconds) delays every crossing after time."""
    time = np.arange(0, duration, step)
    when = time - (shift[1] if shift else 0.0) * (time > shift[0] if shift else 0)
    return time, 1.8 + 0.4 * np.sin(2 * math.pi * F0 * when), 1.8 - 0.4 * np.sin(2 * math.pi * F0 * when)


# ----------------------------------------------------------------------------
#  Crossings and the trapezoidal lag
# ----------------------------------------------------------------------------

def test_crossings_of_a_sine_are_half_periods_apart_and_start_rising():
    crossing, rising = isf.tank_crossings(*tank())
    assert np.allclose(np.diff(crossing), T0 / 2, rtol=1e-4)
    assert rising[0] and not rising[1]
    assert crossing[2] == pytest.approx(T0, rel=1e-3)


def test_crossings_fail_on_garbled_or_short_input():
    time, plus, minus = tank()
    plus[100] = math.nan
    with pytest.raises(NoiseError):
        isf.tank_crossings(time, plus, minus)
    with pytest.raises(NoiseError):
        isf.tank_crossings(time[:5], plus[:5], minus[:5])
    with pytest.raises(NoiseError):
        isf.tank_crossings(time, plus[:-1], minus)


def test_trapezoid_lag_grows_with_the_cube_of_the_step():
    time = np.arange(0, 1e-9, 2.5e-12)
    lag = isf.trapezoid_lag_s(time, F0)
    omega = 2 * math.pi * F0
    assert lag[-1] == pytest.approx((time.size - 1) * (omega * 2.5e-12) ** 3 / 12 / omega, rel=1e-9)
    coarse = isf.trapezoid_lag_s(np.arange(0, 1e-9, 5e-12), F0)
    assert coarse[-1] / lag[-1] == pytest.approx(4, rel=0.02)


# ----------------------------------------------------------------------------
#  Phase steps
# ----------------------------------------------------------------------------

def test_a_delay_reads_as_a_positive_step_of_its_size():
    crossing, rising = isf.tank_crossings(*tank(shift=(10.1e-9, 3e-13)))
    fit = isf.fit_steps(crossing, rising, 6e-9, 14e-9, [10.1e-9], 0.5e-9)
    assert fit["step_s"][0] == pytest.approx(3e-13, abs=2e-15)
    crossing, rising = isf.tank_crossings(*tank(shift=(10.1e-9, -6e-13)))
    assert isf.fit_steps(crossing, rising, 6e-9, 14e-9, [10.1e-9], 0.5e-9)["step_s"][0] == pytest.approx(-6e-13, abs=2e-15)


def test_a_period_change_reads_as_a_ramp():
    change = 1e-4
    index = np.arange(80)
    crossing = np.where(index < 40, index * T0 / 2, 39 * T0 / 2 + (index - 39) * T0 / 2 * (1 + change))
    rising = index % 2 == 0
    fit = isf.fit_steps(crossing, rising, -1e-12, crossing[-1] + 1e-12, [crossing[39] + 1e-12], 0.1e-9,
                        ramps=[crossing[39] + 1e-12])
    assert fit["ramp"][0] / (fit["period_s"] / 2) == pytest.approx(change, rel=0.02)


def test_step_fit_fails_without_crossings_after_the_event():
    crossing, rising = isf.tank_crossings(*tank())
    with pytest.raises(NoiseError):
        isf.fit_steps(crossing, rising, 6e-9, 10e-9, [12e-9], 0.5e-9)


def test_phase_is_counted_from_the_rising_crossing():
    crossing, rising = isf.tank_crossings(*tank())
    assert isf.phase_of(crossing, rising, 5 * T0 + T0 / 4, T0) == pytest.approx(math.pi / 2, abs=1e-3)
    assert isf.phase_of(crossing, rising, 5 * T0 + 3 * T0 / 4, T0) == pytest.approx(3 * math.pi / 2, abs=1e-3)


# ----------------------------------------------------------------------------
#  ISF fit
# ----------------------------------------------------------------------------

def kicks(gamma, count=24, charge=25e-15, offset=0.0):
    phase = (np.arange(count) * 0.618034 * 2 * math.pi) % (2 * math.pi)
    sign = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    return phase, sign * charge, sign * charge * gamma(phase) + offset


def test_isf_fit_recovers_a_known_isf_and_keeps_the_offset_out():
    phase, charge, shift = kicks(lambda p: 3e11 * np.sin(p) + 2e9, offset=5e-5)
    coefficients, covariance, offset = isf.fit_isf(phase, charge, shift)
    assert coefficients[0] == pytest.approx(2e9, rel=1e-6)
    assert coefficients[2] == pytest.approx(3e11, rel=1e-6)
    assert abs(coefficients[1]) < 1e3
    assert offset == pytest.approx(5e-5, rel=1e-6)
    assert isf.isf_rms(coefficients) == pytest.approx(math.sqrt(2e9 ** 2 + 3e11 ** 2 / 2), rel=1e-6)
    assert covariance.shape == (9, 9)


def test_isf_fit_needs_both_signs_and_spread_phases():
    phase, charge, shift = kicks(lambda p: 3e11 * np.sin(p))
    with pytest.raises(NoiseError):
        isf.fit_isf(phase, np.abs(charge), shift)
    with pytest.raises(NoiseError):
        isf.fit_isf(phase * 0.3, charge, shift)
    with pytest.raises(NoiseError):
        isf.fit_isf(phase[:8], charge[:8], shift[:8])


# ----------------------------------------------------------------------------
#  Phase noise from a known ISF and known noise
# ----------------------------------------------------------------------------

LOW_HZ = [1e3, 1e4, 1e5, 1e6]


def held_points(white, low, count=16):
    return [{"phase": 2 * math.pi * j / count, "white": white, "low_hz": LOW_HZ, "low": low} for j in range(count)]


def exact(coefficients):
    coefficients = np.asarray(coefficients, float)
    return coefficients, np.zeros((coefficients.size, coefficients.size))


def test_differential_sine_isf_with_white_noise_gives_the_textbook_phase_noise():
    gain, psd = 3e11, 1e-21
    quiet = {key: [1e-40] * len(LOW_HZ) for key in ("pp", "nn", "dd")}
    noise = isf.oscillator_noise(exact([0, gain, 0]), exact([0, -gain, 0]),
                                 held_points({"pp": psd, "nn": psd, "dd": 2 * psd}, quiet))
    # Gamma_p i_p + Gamma_n i_n with independent i_p, i_n: mean of 2 G^2 cos^2 S = G^2 S
    assert noise["white"] == pytest.approx(gain ** 2 * psd, rel=1e-9)
    expected = 10 * math.log10(gain ** 2 * psd / (2 * math.pi * 1e6) ** 2 / 2)
    assert float(isf.oscillator_dbc(noise, 1e6)) == pytest.approx(expected, abs=0.01)


def test_correlated_currents_into_both_nodes_cancel_in_a_differential_isf():
    gain, psd = 3e11, 1e-21
    quiet = {key: [1e-40] * len(LOW_HZ) for key in ("pp", "nn", "dd")}
    # one current into both nodes alike: the difference carries nothing
    noise = isf.oscillator_noise(exact([0, gain, 0]), exact([0, -gain, 0]),
                                 held_points({"pp": psd, "nn": psd, "dd": 0.0}, quiet))
    assert noise["white"] == pytest.approx(0, abs=1e-6 * gain ** 2 * psd)


def test_common_mode_dc_isf_upconverts_low_frequency_noise():
    c0, flicker_a, white = 2e9, 1e-14, 1e-22
    low = {"pp": [flicker_a / f for f in LOW_HZ], "nn": [flicker_a / f for f in LOW_HZ],
           "dd": [2 * flicker_a / f for f in LOW_HZ]}
    noise = isf.oscillator_noise(exact([c0, 0, 0]), exact([c0, 0, 0]),
                                 held_points({"pp": white, "nn": white, "dd": 2 * white}, low))
    assert noise["white"] == pytest.approx(2 * c0 ** 2 * white, rel=1e-9)
    assert noise["flicker"] == pytest.approx(2 * c0 ** 2 * flicker_a, rel=1e-6)
    expected = 10 * math.log10((2 * c0 ** 2 * white + 2 * c0 ** 2 * flicker_a / 1e4) / (2 * math.pi * 1e4) ** 2 / 2)
    assert float(isf.oscillator_dbc(noise, 1e4)) == pytest.approx(expected, abs=0.01)
    assert isf.flicker_corner_hz(noise) == pytest.approx(flicker_a / white, rel=1e-6)


def test_an_uncertain_dc_term_is_counted_at_two_standard_errors_more():
    c0, flicker_a = 2e9, 1e-14
    low = {"pp": [flicker_a / f for f in LOW_HZ], "nn": [flicker_a / f for f in LOW_HZ],
           "dd": [2 * flicker_a / f for f in LOW_HZ]}
    white = {"pp": 1e-22, "nn": 1e-22, "dd": 2e-22}
    sure = isf.oscillator_noise(exact([c0, 0, 0]), exact([c0, 0, 0]), held_points(white, low))
    covariance = np.zeros((3, 3))
    covariance[0, 0] = (1e9) ** 2
    unsure = isf.oscillator_noise((np.array([c0, 0, 0]), covariance), (np.array([c0, 0, 0]), covariance),
                                  held_points(white, low))
    # each mode's dc term has the error sqrt(2) 1e9 / 2 times the amplitude, and counts at |value| + 2 sigma:
    # the common mode grows from c0 and the difference, zero when sure, from nothing
    sigma2 = math.sqrt(2) * 1e9
    grow = ((c0 + sigma2) ** 2 + sigma2 ** 2) / c0 ** 2
    assert unsure["baseband"][0] / sure["baseband"][0] == pytest.approx(grow, rel=1e-6)


def test_negative_or_missing_noise_fails():
    quiet = {key: [1e-40] * len(LOW_HZ) for key in ("pp", "nn", "dd")}
    with pytest.raises(NoiseError):
        isf.oscillator_noise(exact([0, 3e11, 0]), exact([0, -3e11, 0]),
                             held_points({"pp": 1e-21, "nn": 1e-21, "dd": 2e-21},
                                         {**quiet, "dd": [-1e-20] * len(LOW_HZ)}))
    with pytest.raises(KeyError):
        isf.oscillator_noise(exact([0, 3e11, 0]), exact([0, -3e11, 0]),
                             held_points({"pp": 1e-21, "nn": 1e-21}, quiet))
