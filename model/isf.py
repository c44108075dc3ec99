# ============================================================================
#  isf.py                 Impulse sensitivity and oscillator phase noise
# ============================================================================

import math

import numpy as np


class NoiseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
#  Zero crossings of the tank
# ----------------------------------------------------------------------------

def tank_crossings(time, plus, minus):
    """Zero crossings of plus - minus, linearly interpolated: (times, rising flags), in time order."""
    time, plus, minus = np.asarray(time, float), np.asarray(plus, float), np.asarray(minus, float)
    if time.ndim != 1 or time.size < 8 or not time.shape == plus.shape == minus.shape:
        raise NoiseError("the tank waveform needs equal time and voltage columns of at least 8 points")
    difference = plus - minus
    if not np.all(np.isfinite(difference)) or np.any(np.diff(time) <= 0):
        raise NoiseError("the tank waveform holds non-finite values or time that does not advance")
    above = difference > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], difference[index], difference[index + 1]
    crossing = t0 - v0 * (t1 - t0) / (v1 - v0)
    if crossing.size < 8:
        raise NoiseError(f"the tank crossed zero only {crossing.size} times")
    return crossing, above[index + 1]


def trapezoid_lag_s(time, frequency_hz):
    """Timing lag that trapezoidal integration builds up in a tank at each time point.

    A trapezoidal step h turns a harmonic oscillator by 2 atan(w h / 2) in place of
    w h, a lag of (w h)^3 / 12 radians a step. A step that the simulator shortens
    around an event removes part of that lag, which would read as a phase step.
    """
    time = np.asarray(time, float)
    omega = 2 * math.pi * frequency_hz
    lag_rad = np.concatenate(([0.0], np.cumsum((omega * np.diff(time)) ** 3 / 12)))
    return lag_rad / omega


def corrected_crossings(time, plus, minus):
    """Tank crossings with the trapezoidal lag of the simulator's own steps taken out."""
    crossing, rising = tank_crossings(time, plus, minus)
    frequency_hz = 1 / (2 * np.median(np.diff(crossing)))
    return crossing - np.interp(crossing, time, trapezoid_lag_s(time, frequency_hz)), rising


# ----------------------------------------------------------------------------
#  Phase steps at events
# ----------------------------------------------------------------------------

def fit_steps(crossing, rising, start, stop, events, settle_s, drift_order=2, ramps=()):
    """Least-squares fit of the crossing times in [start, stop) to a drifting period with a phase step at each event.

    Crossings within settle_s after an event are left out. An event listed in ramps also changes the period
    from then on. Returns the steps (s, positive when the crossings come later), their standard errors, the
    relative period change of each ramp event, the period and the residual.
    """
    crossing, rising = np.asarray(crossing, float), np.asarray(rising, bool)
    keep = (crossing >= start) & (crossing < stop)
    for event in events:
        keep &= ~((crossing > event) & (crossing < event + settle_s))
    times, flags = crossing[keep], rising[keep]
    half = np.median(np.diff(crossing[(crossing >= start) & (crossing < stop)])) if keep.sum() > 2 else math.nan
    columns = 2 + drift_order + len(events) + len(ramps)
    if not math.isfinite(half) or times.size < columns + 4:
        raise NoiseError(f"{times.size} crossings between {start:.4g} and {stop:.4g} s are too few for the fit")
    for event in events:
        if not times[0] < event < times[-1]:
            raise NoiseError(f"the event at {event:.4g} s has no crossings on both sides")
    index = np.round((times - times[0]) / half)
    if np.any(np.diff(index) <= 0):
        raise NoiseError("the crossings do not advance by one half period each")
    x = (index - index.mean()) / max(np.ptp(index), 1.0)
    design = [np.ones_like(x), (~flags).astype(float)] + [x ** k for k in range(1, drift_order + 1)]
    design += [(times > event).astype(float) for event in events]
    design += [np.where(times > event, (times - event) / half, 0.0) for event in ramps]
    design = np.array(design).T
    solution, _, rank, _ = np.linalg.lstsq(design, times, rcond=None)
    if rank < design.shape[1]:
        raise NoiseError("the step fit is singular")
    residual = times - design @ solution
    dof = max(times.size - design.shape[1], 1)
    sigma = math.sqrt(float(residual @ residual) / dof)
    covariance = np.linalg.inv(design.T @ design) * sigma ** 2
    first = 2 + drift_order
    steps = solution[first:first + len(events)]
    errors = np.sqrt(np.diag(covariance))[first:first + len(events)]
    ramp = solution[first + len(events):]
    return {"step_s": steps, "step_sigma_s": errors, "ramp": ramp, "period_s": 2 * half,
            "residual_s": sigma, "crossings": int(times.size)}


def phase_of(crossing, rising, moment, period_s):
    """Phase of the tank at moment (rad, 0 to 2 pi), counted from the last rising zero crossing of outp - outn."""
    before = np.asarray(crossing)[np.asarray(rising, bool) & (np.asarray(crossing) <= moment)]
    if before.size == 0:
        raise NoiseError(f"no rising crossing precedes {moment:.4g} s")
    return (2 * math.pi * (moment - before[-1]) / period_s) % (2 * math.pi)


# ----------------------------------------------------------------------------
#  Impulse sensitivity function
# ----------------------------------------------------------------------------

def fourier_basis(phase, harmonics):
    phase = np.asarray(phase, float)
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phase), np.sin(n * phase)]
    return np.array(columns).T


def fit_isf(phase, charge_c, shift_rad, harmonics=4):
    """ISF Fourier coefficients (rad/C) from kicks of charge_c that shifted the phase by shift_rad.

    The shift is fitted as charge times the ISF plus one constant, so that an offset which does not change
    sign with the kick (the simulator's own) stays out of the ISF. Kicks of both signs must be present.
    Returns the coefficients, their covariance and the constant.
    """
    phase, charge_c, shift_rad = (np.asarray(a, float) for a in (phase, charge_c, shift_rad))
    if not (phase.shape == charge_c.shape == shift_rad.shape) or phase.size < 2 * harmonics + 4:
        raise NoiseError(f"{phase.size} kicks are too few for {harmonics} harmonics")
    if not (np.any(charge_c > 0) and np.any(charge_c < 0)):
        raise NoiseError("the kicks must have both signs")
    if not np.all(np.isfinite(shift_rad)):
        raise NoiseError("a kick's phase shift is not finite")
    wrapped = np.sort(phase % (2 * math.pi))
    gaps = np.diff(np.concatenate((wrapped, [wrapped[0] + 2 * math.pi])))
    if gaps.max() > 2 * math.pi / (harmonics + 1):
        raise NoiseError(f"the kick phases leave a gap of {gaps.max():.2f} rad, too wide for {harmonics} harmonics")
    scale = float(np.max(np.abs(charge_c)))
    design = np.column_stack((fourier_basis(phase, harmonics) * (charge_c / scale)[:, None], np.ones_like(phase)))
    solution, _, rank, _ = np.linalg.lstsq(design, shift_rad, rcond=None)
    if rank < design.shape[1]:
        raise NoiseError("the ISF fit is singular")
    residual = shift_rad - design @ solution
    variance = float(residual @ residual) / max(phase.size - design.shape[1], 1)
    covariance = np.linalg.inv(design.T @ design) * variance
    return solution[:-1] / scale, covariance[:-1, :-1] / scale ** 2, solution[-1]


def isf_at(coefficients, phase):
    coefficients = np.asarray(coefficients, float)
    return fourier_basis(phase, (coefficients.size - 1) // 2) @ coefficients


def isf_rms(coefficients):
    coefficients = np.asarray(coefficients, float)
    return math.sqrt(coefficients[0] ** 2 + 0.5 * float(np.sum(coefficients[1:] ** 2)))


# ----------------------------------------------------------------------------
#  Phase noise of the free-running oscillator
# ----------------------------------------------------------------------------

def flicker_coefficient(frequency_hz, psd):
    """a of psd = a / f + b, fitted in relative terms to low-frequency points; a is A^2 (PSD times Hz)."""
    frequency_hz, psd = np.asarray(frequency_hz, float), np.asarray(psd, float)
    if frequency_hz.size < 2 or psd.shape != frequency_hz.shape or np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("the flicker fit needs two or more positive noise points")
    design = np.column_stack((1 / frequency_hz, np.ones_like(frequency_hz))) / psd[:, None]
    a, _ = np.linalg.lstsq(design, np.ones_like(psd), rcond=None)[0]
    return max(float(a), 0.0)


def log_interpolate(frequency_hz, known_hz, values):
    """Log-log interpolation, held flat beyond the known points."""
    return np.exp(np.interp(np.log(frequency_hz), np.log(known_hz), np.log(values)))


def oscillator_noise(isf_p, isf_n, held):
    """White and low-frequency phase-noise terms of the free-running oscillator.

    isf_p, isf_n: (coefficients in rad/C, their covariance) of charge into outp and into outn.
    held: per point of the cycle, 'phase' (rad), the PSDs (A^2/Hz) at the white frequency and at the
    frequencies low_hz of the current into outp ('pp'), into outn ('nn') and of their difference ('dd').

    White noise near the carrier is weighed at every point by the ISF there, correlation between the two
    nodes included (cyclostationary noise, mean of Gamma_eff^2). Noise near dc, flicker and the bias
    network's own, moves the frequency through the mean of the ISF times the noise's amplitude at each
    point (the dc term of Gamma_eff), for the difference and the common-mode current apart. The dc term
    is taken at its fitted value plus two standard errors, because the kicks resolve it only to about the
    ISF's rms over the square root of their number.
    """
    (gamma_p, cov_p), (gamma_n, cov_n) = isf_p, isf_n
    phases = np.array([point["phase"] for point in held])
    low_hz = np.asarray(held[0]["low_hz"], float)
    basis = fourier_basis(phases, (len(gamma_p) - 1) // 2)
    gp, gn = basis @ gamma_p, basis @ gamma_n

    white = []
    low = {"dd": [], "cc": []}
    for j, point in enumerate(held):
        if not np.allclose(point["low_hz"], low_hz):
            raise NoiseError("the held points were not all read at the same low frequencies")
        pp, nn, dd = (float(point["white"][key]) for key in ("pp", "nn", "dd"))
        white.append(gp[j] ** 2 * pp + gn[j] ** 2 * nn + gp[j] * gn[j] * (pp + nn - dd))
        low_pp, low_nn, low_dd = (np.asarray(point["low"][key], float) for key in ("pp", "nn", "dd"))
        low["dd"].append(low_dd)
        low["cc"].append(2 * low_pp + 2 * low_nn - low_dd)
    white = np.array(white)
    if np.any(white < 0) or not np.all(np.isfinite(white)):
        raise NoiseError("a point of the cycle gives a negative or non-finite white phase noise")

    def dc_term(amplitude, sign):
        # mean over the points of (gp + sign gn) / 2 times the amplitude, with its standard error
        weight = (amplitude[:, None] * basis).mean(axis=0) / 2
        value = weight @ gamma_p + sign * weight @ gamma_n
        error = math.sqrt(weight @ cov_p @ weight + weight @ cov_n @ weight)
        return value, error

    baseband = np.zeros(low_hz.size)
    flicker = 0.0
    for mode, sign in (("dd", -1), ("cc", 1)):
        psd = np.array(low[mode])
        if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
            raise NoiseError("a low-frequency noise point is not positive")
        for k in range(low_hz.size):
            value, error = dc_term(np.sqrt(psd[:, k]), sign)
            baseband[k] += (abs(value) + 2 * error) ** 2
        value, error = dc_term(np.sqrt([flicker_coefficient(low_hz, row) for row in psd]), sign)
        flicker += value ** 2
    return {"white": float(white.mean()), "baseband_hz": low_hz.tolist(), "baseband": baseband.tolist(),
            "flicker": flicker}


def oscillator_dbc(noise, offset_hz):
    """Single-sideband phase noise L(f) in dBc/Hz of the oscillator itself."""
    offset_hz = np.asarray(offset_hz, float)
    baseband = log_interpolate(offset_hz, noise["baseband_hz"], noise["baseband"])
    return 10 * np.log10((noise["white"] + baseband) / (2 * math.pi * offset_hz) ** 2 / 2)


def flicker_corner_hz(noise):
    """Offset where the 1/f^3 part, from the 1/f part of the noise near dc, equals the 1/f^2 part."""
    if noise["white"] <= 0:
        raise NoiseError("no white phase noise to compare the flicker part with")
    return noise["flicker"] / noise["white"]
