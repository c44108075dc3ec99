# ============================================================================
#  test_noise_estimate.py Jitter budget and spurs from known inputs
# ============================================================================

import copy
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import noise  # noqa: E402
from model.isf import NoiseError  # noqa: E402

CORNER_HZ = 1e6
FREQUENCY = np.logspace(3, 8, 4000)
FIRST_ORDER = {"frequency_hz": FREQUENCY, "transfer": 1 / (1 + 1j * FREQUENCY / CORNER_HZ)}


def measured():
    quiet = [1e-40] * 3
    held = [{"phase": 2 * math.pi * j / 16, "white": {"pp": 1e-21, "nn": 1e-21, "dd": 2e-21},
             "low_hz": [1e3, 1e5, 1e7], "low": {"pp": quiet, "nn": quiet, "dd": quiet}} for j in range(16)]
    zero = np.zeros((3, 3)).tolist()
    return {"frequency_hz": 2e9, "vdd": 1.8,
            "isf_p": {"coefficients": [0, 3e11, 0], "covariance": zero},
            "isf_n": {"coefficients": [0, -3e11, 0], "covariance": zero},
            "held": held, "tdc_step_s": 8e-12, "trk_step_hz": 200e3,
            "pushing": {"fast_hz_per_v": 15e6, "late_hz_per_v": 12e6, "bound_hz_per_v": 15e6},
            "kickback_steps_s": [1e-13, 5e-14], "bank_glitch_s": 3e-14, "reference_current_a": 1e-3}


def first_order_share_ps(white_psd):
    """rms of a white one-sided time PSD through |H|^2 = 1 / (1 + (f/fc)^2) from 10 kHz to 50 MHz."""
    band = CORNER_HZ * (math.atan(50e6 / CORNER_HZ) - math.atan(10e3 / CORNER_HZ))
    return math.sqrt(white_psd * band) * 1e12


# ----------------------------------------------------------------------------
#  Shares of the jitter
# ----------------------------------------------------------------------------

def test_tdc_quantisation_through_a_known_loop_gives_its_known_rms():
    figures, _ = noise.estimate(measured(), FIRST_ORDER)
    expected = first_order_share_ps(2 * (8e-12) ** 2 / 12 / 100e6)
    assert figures["jitter_tdc_ps"] == pytest.approx(expected, rel=0.005)


def test_doubling_the_tdc_step_doubles_its_share():
    base, _ = noise.estimate(measured(), FIRST_ORDER)
    doubled = measured()
    doubled["tdc_step_s"] *= 2
    figures, _ = noise.estimate(doubled, FIRST_ORDER)
    assert figures["jitter_tdc_ps"] / base["jitter_tdc_ps"] == pytest.approx(2, rel=1e-6)
    assert figures["jitter_dco_ps"] == pytest.approx(base["jitter_dco_ps"], rel=1e-9)


def test_doubling_the_pushing_doubles_the_supply_share_and_raises_the_ripple_spur_6_db():
    base, _ = noise.estimate(measured(), FIRST_ORDER)
    doubled = measured()
    doubled["pushing"]["bound_hz_per_v"] *= 2
    figures, _ = noise.estimate(doubled, FIRST_ORDER)
    assert figures["jitter_supply_ps"] / base["jitter_supply_ps"] == pytest.approx(2, rel=1e-6)
    assert figures["ripple_spur_dbc"] - base["ripple_spur_dbc"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert figures["ref_spur_supply_dbc"] - base["ref_spur_supply_dbc"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_ripple_spur_of_15_mhz_per_volt_is_minus_42_5_dbc_on_the_core_clock():
    figures, _ = noise.estimate(measured(), FIRST_ORDER)
    # 20 mV, 15 MHz/V, halved by the divider, through |1 - H| at 10 MHz
    deviation = 20e-3 * 15e6 / 2 * 10 / math.sqrt(101)
    assert figures["ripple_spur_dbc"] == pytest.approx(20 * math.log10(deviation / 10e6 / 2), abs=1e-3)
    assert -43 < figures["ripple_spur_dbc"] < -42


def test_dco_share_and_total_add_in_squares():
    figures, curves = noise.estimate(measured(), FIRST_ORDER)
    shares = [figures[f"jitter_{name}_ps"] for name in ("dco", "tdc", "dsm", "reference", "supply")]
    assert figures["jitter_rms_ps"] == pytest.approx(math.sqrt(sum(s * s for s in shares)), rel=1e-9)
    # free-running L at 1 MHz from G^2 S / (2 (2 pi f)^2)
    assert figures["dco_l_1mhz_dbc"] == pytest.approx(10 * math.log10(9e22 * 1e-21 / (2 * math.pi * 1e6) ** 2 / 2),
                                                      abs=0.01)
    assert curves["total"].shape == curves["offset_hz"].shape


# ----------------------------------------------------------------------------
#  Spurs
# ----------------------------------------------------------------------------

def test_spur_formulas_give_minus_40_dbc_at_their_textbook_points():
    assert noise.step_spur_dbc(10e-12, 1e9) == pytest.approx(-40, abs=1e-9)
    assert noise.fm_spur_dbc(200e3, 10e6) == pytest.approx(-40, abs=1e-9)
    with pytest.raises(NoiseError):
        noise.step_spur_dbc(0.0, 1e9)


def test_reference_spur_parts_and_their_sum():
    figures, _ = noise.estimate(measured(), FIRST_ORDER)
    assert figures["ref_spur_kickback_dbc"] == pytest.approx(20 * math.log10(1e9 * 1.5e-13), abs=1e-6)
    assert figures["ref_spur_bank_dbc"] == pytest.approx(20 * math.log10(1e9 * 3 * 3e-14), abs=1e-6)
    ripple = abs(noise.supply_impedance(100e6)) * (1e-3 + 2 * 3e-3 / 1.8)
    assert figures["ref_spur_supply_dbc"] == pytest.approx(20 * math.log10(15e6 * ripple / 2 / 100e6 / 2), abs=1e-6)
    parts = [figures[f"ref_spur_{name}_dbc"] for name in ("kickback", "supply", "bank")]
    assert figures["ref_spur_dbc"] == pytest.approx(20 * math.log10(sum(10 ** (p / 20) for p in parts)), abs=1e-9)


def test_supply_network_impedance_at_the_reference_rate():
    omega = 2 * math.pi * 100e6
    expected = 1 / (1 / (0.5 + 1j * omega * 1e-9) + 1j * omega * 200e-12)
    assert noise.supply_impedance(100e6) == pytest.approx(expected)
    assert 0.8 < abs(expected) < 0.95


def test_modulator_noise_at_half_the_reference_rate():
    f = 50e6
    expected = 2 * (200e3) ** 2 * 1e-8 / 12 * 16 * (2 / math.pi) ** 2 / (2e9 * 2 * math.pi * f) ** 2
    assert float(noise.modulator_psd(200e3, 2e9, np.array([f]))[0]) == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
#  Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["tdc_step_s", "pushing", "held", "isf_p", "reference_current_a"])
def test_a_missing_measurement_fails(key):
    broken = measured()
    del broken[key]
    with pytest.raises(NoiseError):
        noise.estimate(broken, FIRST_ORDER)


@pytest.mark.parametrize("value", [math.nan, "8e-12", -8e-12, 8e-9])
def test_a_garbled_tdc_step_fails(value):
    broken = measured()
    broken["tdc_step_s"] = value
    with pytest.raises(NoiseError):
        noise.estimate(broken, FIRST_ORDER)


def test_a_garbled_isf_fails():
    broken = copy.deepcopy(measured())
    broken["isf_p"]["coefficients"] = [0, 3e11]
    with pytest.raises(NoiseError):
        noise.estimate(broken, FIRST_ORDER)


def test_print_refuses_a_figure_that_is_not_finite(capsys):
    with pytest.raises(NoiseError):
        noise.print_figures({"jitter_rms_ps": math.nan})
    noise.print_figures({"jitter_rms_ps": 1.25})
    assert capsys.readouterr().out == "jitter_rms_ps = 1.25\n"
