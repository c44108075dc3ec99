# ============================================================================
#  noise_loop.py          Closed-loop transfer for the noise estimate
# ============================================================================

import math

import numpy as np

from .isf import NoiseError

FREF_HZ = 100e6

# tracking coefficients of the present pipeline, and of the first cut
TRACKING = {"alpha": 11 * 2 ** -8, "rho": 2 ** -12, "latency": 4}
FIRST_CUT = {"alpha": 3 * 2 ** -6, "rho": 2 ** -11, "latency": 2}


def closed_loop(frequency_hz, alpha, rho, latency, land=0.2, gain=1.0):
    """Reference-to-output phase transfer H of the sampled tracking loop at frequency_hz.

    The phase error sampled at FREF edge n sets the bank codes at CKR edge n + latency, which lands a
    fraction land into that reference period, and the proportional-integral filter alpha + rho / (1 - z^-1)
    acts on the error in oscillator periods, normalised so that gain 1 moves the frequency by exactly
    (alpha e) reference periods' worth of phase a cycle.
    """
    if latency < 1 or not 0 <= land < 1 or alpha <= 0 or rho < 0 or gain <= 0:
        raise NoiseError(f"no loop with alpha {alpha}, rho {rho}, latency {latency}, land {land}, gain {gain}")
    z = np.exp(2j * math.pi * np.asarray(frequency_hz, float) / FREF_HZ)
    dco = (land * z ** -(latency + 1) + (1 - land) * z ** -latency) / (z - 1)
    open_loop = gain * dco * (alpha + rho / (1 - 1 / z))
    return open_loop / (1 + open_loop)


def transfer(loop, frequency_hz):
    """Complex H on frequency_hz from either an analytic loop (alpha, rho, latency) or a measured array
    (frequency_hz and transfer, complex, covering the whole grid)."""
    frequency_hz = np.asarray(frequency_hz, float)
    if "transfer" in loop:
        known_f = np.asarray(loop.get("frequency_hz", []), float)
        known_h = np.asarray(loop["transfer"], complex)
        if known_f.ndim != 1 or known_f.size < 4 or known_h.shape != known_f.shape:
            raise NoiseError("a measured loop needs equal frequency_hz and transfer arrays of 4 or more points")
        if not (np.all(np.isfinite(known_h)) and np.all(np.diff(known_f) > 0) and known_f[0] > 0):
            raise NoiseError("the measured loop's frequencies must rise and its transfer be finite")
        if frequency_hz.min() < known_f[0] * 0.999 or frequency_hz.max() > known_f[-1] * 1.001:
            raise NoiseError(f"the measured loop covers {known_f[0]:.3g} to {known_f[-1]:.3g} Hz, "
                             f"not the {frequency_hz.min():.3g} to {frequency_hz.max():.3g} Hz needed")
        where = np.log(frequency_hz)
        return np.interp(where, np.log(known_f), known_h.real) + 1j * np.interp(where, np.log(known_f), known_h.imag)
    try:
        return closed_loop(frequency_hz, loop["alpha"], loop["rho"], loop["latency"],
                           loop.get("land", 0.2), loop.get("gain", 1.0))
    except KeyError as missing:
        raise NoiseError(f"the loop names no {missing} and no measured transfer") from None


def bandwidth_hz(frequency_hz, h):
    """Highest frequency at which |H| is still 1/sqrt(2) or more."""
    above = np.nonzero(np.abs(h) >= 1 / math.sqrt(2))[0]
    if above.size == 0:
        raise NoiseError("|H| never reaches -3 dB")
    return float(np.asarray(frequency_hz)[above[-1]])


def peaking_db(h):
    return float(20 * np.log10(np.max(np.abs(h))))


# ----------------------------------------------------------------------------
#  Loop fitted to measured tones
# ----------------------------------------------------------------------------

FIT_LATENCIES = range(1, 9)
FIT_LANDINGS  = np.linspace(0.0, 0.95, 20)


def fit_tones(frequency_hz, response):
    """The sampled proportional-integral loop that best matches a closed-loop response measured at a few
    tones, so that it can be extended over the whole band.

    For each latency and landing fraction the open loop G = H / (1 - H) over the bank timing D(z) is linear
    in the proportional and integral gains, G / D = kp + ki / (1 - z^-1), which are solved by least squares
    weighted so that the residual is that of H. The candidate with the smallest largest deviation of H
    wins. Returns the loop (alpha = kp, rho = ki, latency, land, gain 1) and its largest deviation."""
    frequency_hz = np.asarray(frequency_hz, float)
    response = np.asarray(response, complex)
    if frequency_hz.ndim != 1 or frequency_hz.size < 4 or response.shape != frequency_hz.shape:
        raise NoiseError("a tone fit needs four or more tones with one response each")
    if not (np.all(np.isfinite(response)) and np.all(frequency_hz > 0) and np.all(frequency_hz < FREF_HZ / 2)):
        raise NoiseError("the tones must lie between zero and half the reference rate, with finite responses")
    if np.any(np.abs(1 - response) < 1e-9):
        raise NoiseError("a tone's response is exactly one, which no finite loop gain gives")
    z = np.exp(2j * math.pi * frequency_hz / FREF_HZ)
    best = None
    for latency in FIT_LATENCIES:
        for land in FIT_LANDINGS:
            timing = (land * z ** -(latency + 1) + (1 - land) * z ** -latency) / (z - 1)
            target = response / (1 - response) / timing
            weight = np.abs((1 - response) ** 2 * timing)
            columns = np.column_stack((np.ones_like(z), 1 / (1 - 1 / z))) * weight[:, None]
            system = np.vstack((columns.real, columns.imag))
            right = np.concatenate(((target * weight).real, (target * weight).imag))
            (kp, ki), *_ = np.linalg.lstsq(system, right, rcond=None)
            if kp <= 0 or ki < 0:
                continue
            fitted = closed_loop(frequency_hz, kp, ki, latency, land)
            deviation = float(np.max(np.abs(fitted - response)))
            if best is None or deviation < best[1]:
                best = ({"alpha": float(kp), "rho": float(ki), "latency": latency, "land": float(land)}, deviation)
    if best is None:
        raise NoiseError("no stable proportional-integral loop fits the tones")
    return best


def fitted_loop(frequency_hz, response, grid_hz, largest):
    """The loop fitted to measured tones, evaluated on grid_hz as a measured transfer for the estimate.

    A fit that misses a tone by more than largest (of |H| = 1) can't stand for the loop outside the tones,
    so it fails."""
    loop, deviation = fit_tones(frequency_hz, response)
    if deviation > largest:
        raise NoiseError(f"the fitted loop misses a tone by {deviation:.3f} of |H| = 1, more than {largest}")
    h = transfer(loop, grid_hz)
    return {"frequency_hz": np.asarray(grid_hz, float), "transfer": h, "fitted": loop, "deviation": deviation}


def ramp_lag_periods(ramp, rho):
    """Steady phase error, in periods, of the sampled proportional-integral loop behind a frequency ramp of
    ramp periods per reference cycle squared: both integrators of the loop leave ramp / rho."""
    if rho <= 0:
        raise NoiseError("a loop without an integral path has no steady error under a frequency ramp")
    return abs(ramp) / rho
