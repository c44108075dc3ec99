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
