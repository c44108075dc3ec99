# ============================================================================
#  noise.py               Random jitter and spur estimates
# ============================================================================

import math
import sys

import numpy as np

from . import isf
from .isf import NoiseError
from .noise_decks import measure  # noqa: F401  (the model bench calls measure and estimate from here)
from .noise_loop import FREF_HZ, transfer

# ----------------------------------------------------------------------------
#  Assumptions of the estimate
# ----------------------------------------------------------------------------

JITTER_FROM_HZ   = 10e3
JITTER_TO_HZ     = 50e6
GRID_POINTS      = 4000

# 100 MHz crystal oscillator: -150 dBc/Hz at 10 kHz falling as 1/f^2 onto a -160 dBc/Hz floor
REFERENCE_AT_10K = 1e-15
REFERENCE_FLOOR  = 1e-16

# white noise on the oscillator's supply pin, no regulator
SUPPLY_NOISE_V   = 100e-9          # V/sqrt(Hz)

# supply network: 0.5 ohm and 1 nH from the pad, 200 pF on chip
SUPPLY_R         = 0.5
SUPPLY_L         = 1e-9
SUPPLY_C         = 200e-12

# the logic's power at typical from the power budget, drawn in one pulse a reference period
LOGIC_POWER_W    = 3e-3

RIPPLE_V         = 20e-3           # peak
RIPPLE_HZ        = 10e6

CORE_DIVIDE      = 2

# tracking cells that a MASH 1-1 output can switch between two reference periods
BANK_TOGGLES     = 3


# ----------------------------------------------------------------------------
#  Sources of output jitter, as one-sided time-deviation PSDs (s^2/Hz)
# ----------------------------------------------------------------------------

def reference_dbc(offset_hz):
    offset_hz = np.asarray(offset_hz, float)
    return 10 * np.log10(REFERENCE_FLOOR + (REFERENCE_AT_10K - REFERENCE_FLOOR) * (1e4 / offset_hz) ** 2)


def phase_to_time(dbc, carrier_hz):
    """One-sided time-deviation PSD from L(f): S_x = 2 L / (2 pi f_carrier)^2."""
    return 2 * 10 ** (np.asarray(dbc, float) / 10) / (2 * math.pi * carrier_hz) ** 2


def time_to_dbc(s_x, carrier_hz):
    return 10 * np.log10(np.asarray(s_x, float) * (2 * math.pi * carrier_hz) ** 2 / 2)


def quantisation_psd(step_s, offset_hz):
    """TDC quantisation, step^2/12 a reference sample, white up to FREF/2."""
    return np.full_like(np.asarray(offset_hz, float), 2 * step_s ** 2 / 12 / FREF_HZ)


def modulator_psd(step_hz, carrier_hz, offset_hz):
    """Second-order MASH 1-1 on the tracking bank: quantisation error shaped by (1 - z^-1)^2, held for a
    reference period as a frequency step of step_hz a cell, and integrated into phase."""
    offset_hz = np.asarray(offset_hz, float)
    period = 1 / FREF_HZ
    shaping = (2 * np.sin(math.pi * offset_hz * period)) ** 4
    held = np.sinc(offset_hz * period) ** 2
    frequency_psd = 2 * step_hz ** 2 * period / 12 * shaping * held
    return frequency_psd / (carrier_hz * 2 * math.pi * offset_hz) ** 2


def supply_psd(pushing_hz_per_v, carrier_hz, offset_hz):
    """Supply voltage noise through the pushing |K(f)| (Hz/V) into frequency, integrated into phase."""
    offset_hz = np.asarray(offset_hz, float)
    frequency_psd = (np.asarray(pushing_hz_per_v, float) * SUPPLY_NOISE_V) ** 2
    return frequency_psd / (carrier_hz * 2 * math.pi * offset_hz) ** 2


def integrated_ps(offset_hz, s_x):
    return math.sqrt(float(np.trapezoid(s_x, offset_hz))) * 1e12


# ----------------------------------------------------------------------------
#  Spurs on the core clock
# ----------------------------------------------------------------------------

def step_spur_dbc(step_s, core_hz):
    """Spur at FREF from a phase step of step_s every reference period that the loop takes back as a ramp.

    The sawtooth's fundamental is step / pi in time, so the sideband is 20 log(f_core step)."""
    if not step_s > 0:
        raise NoiseError(f"a phase step of {step_s} s gives no spur figure")
    return 20 * math.log10(core_hz * step_s)


def fm_spur_dbc(deviation_hz, modulation_hz):
    """Narrowband FM: each sideband is beta / 2."""
    if not deviation_hz > 0:
        raise NoiseError(f"a deviation of {deviation_hz} Hz gives no spur figure")
    return 20 * math.log10(deviation_hz / modulation_hz / 2)


def supply_impedance(frequency_hz):
    s = 2j * math.pi * frequency_hz
    series = SUPPLY_R + s * SUPPLY_L
    shunt = 1 / (s * SUPPLY_C)
    return series * shunt / (series + shunt)


def combined_dbc(parts):
    """Sidebands added in amplitude, as if every part lined up."""
    return 20 * math.log10(sum(10 ** (part / 20) for part in parts))


# ----------------------------------------------------------------------------
#  The estimate
# ----------------------------------------------------------------------------

REQUIRED = ("frequency_hz", "vdd", "isf_p", "isf_n", "held", "tdc_step_s", "trk_step_hz", "pushing",
            "kickback_steps_s", "bank_glitch_s", "reference_current_a")


def check_measured(measured):
    missing = [key for key in REQUIRED if key not in measured]
    if missing:
        raise NoiseError(f"the measurements lack {', '.join(missing)}")
    for key in ("frequency_hz", "vdd", "tdc_step_s", "trk_step_hz", "bank_glitch_s", "reference_current_a"):
        value = measured[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise NoiseError(f"{key} is {value!r}, not a finite number of zero or more")
    if not 1e9 < measured["frequency_hz"] < 3e9:
        raise NoiseError(f"an oscillator at {measured['frequency_hz']:.4g} Hz is out of range")
    if not 1e-12 < measured["tdc_step_s"] < 50e-12 or not 1e3 < measured["trk_step_hz"] < 5e6:
        raise NoiseError("the TDC step or the tracking step is out of any plausible range")


def isf_pair(entry):
    try:
        coefficients = np.asarray(entry["coefficients"], float)
        covariance = np.asarray(entry["covariance"], float)
    except (KeyError, TypeError, ValueError):
        raise NoiseError("an ISF entry needs coefficients and their covariance") from None
    if coefficients.ndim != 1 or coefficients.size % 2 != 1 or covariance.shape != (coefficients.size,) * 2:
        raise NoiseError("an ISF's coefficients and covariance do not match")
    return coefficients, covariance


def estimate(measured, loop):
    """Jitter and spur figures of the core clock from measure()'s dict and the closed loop.

    loop is either {"frequency_hz": array, "transfer": complex H, reference to output} covering 10 kHz to
    50 MHz, or the analytic form {"alpha", "rho", "latency", optionally "land" and "gain"}. Returns the
    figures and, for the plot, each source's L(f) on the core clock.
    """
    check_measured(measured)
    f0 = measured["frequency_hz"]
    core_hz = f0 / CORE_DIVIDE
    offset = np.logspace(math.log10(JITTER_FROM_HZ), math.log10(JITTER_TO_HZ), GRID_POINTS)
    h = transfer(loop, offset)
    low_pass, high_pass = np.abs(h) ** 2, np.abs(1 - h) ** 2

    oscillator = isf.oscillator_noise(isf_pair(measured["isf_p"]), isf_pair(measured["isf_n"]), measured["held"])
    pushing = measured["pushing"]["bound_hz_per_v"]
    sources = {
        "dco":       phase_to_time(isf.oscillator_dbc(oscillator, offset), f0) * high_pass,
        "tdc":       quantisation_psd(measured["tdc_step_s"], offset) * low_pass,
        "dsm":       modulator_psd(measured["trk_step_hz"], f0, offset) * high_pass,
        "reference": phase_to_time(reference_dbc(offset), FREF_HZ) * low_pass,
        "supply":    supply_psd(pushing, f0, offset) * high_pass,
    }
    share_ps = {name: integrated_ps(offset, s_x) for name, s_x in sources.items()}
    total = sum(sources.values())

    # reference spur parts
    # bounds of the steps at FREF's rising and falling edges, added as if they lined up
    kickback_s = float(np.sum(np.abs(measured["kickback_steps_s"])))
    logic_current = 2 * LOGIC_POWER_W / measured["vdd"]
    ripple_v = abs(supply_impedance(FREF_HZ)) * (measured["reference_current_a"] + logic_current)
    supply_deviation = pushing * ripple_v / CORE_DIVIDE
    spur_parts = {
        "kickback": step_spur_dbc(kickback_s, core_hz),
        "supply":   fm_spur_dbc(supply_deviation, FREF_HZ),
        "bank":     step_spur_dbc(BANK_TOGGLES * measured["bank_glitch_s"], core_hz),
    }

    # ripple outside the loop, through the loop's own error transfer at 10 MHz
    ripple_deviation = (pushing * RIPPLE_V / CORE_DIVIDE
                        * float(np.abs(1 - transfer(loop, np.array([RIPPLE_HZ])))[0]))

    figures = {
        "jitter_rms_ps": integrated_ps(offset, total),
        **{f"jitter_{name}_ps": value for name, value in share_ps.items()},
        "dco_l_1mhz_dbc": float(isf.oscillator_dbc(oscillator, 1e6)),
        "dco_l_10mhz_dbc": float(isf.oscillator_dbc(oscillator, 10e6)),
        "dco_flicker_corner_khz": isf.flicker_corner_hz(oscillator) / 1e3,
        "ref_spur_dbc": combined_dbc(spur_parts.values()),
        **{f"ref_spur_{name}_dbc": value for name, value in spur_parts.items()},
        "ripple_spur_dbc": fm_spur_dbc(ripple_deviation, RIPPLE_HZ),
        "pushing_fast_mhz_per_v": measured["pushing"]["fast_hz_per_v"] / 1e6,
        "pushing_late_mhz_per_v": measured["pushing"]["late_hz_per_v"] / 1e6,
    }
    curves = {"offset_hz": offset, "core_hz": core_hz,
              **{name: time_to_dbc(s_x, core_hz) for name, s_x in sources.items()},
              "total": time_to_dbc(total, core_hz)}
    return figures, curves


def print_figures(figures, stream=None):
    stream = stream or sys.stdout
    for name, value in figures.items():
        if not math.isfinite(value):
            raise NoiseError(f"{name} has no finite value")
        print(f"{name} = {value:.6g}", file=stream)
