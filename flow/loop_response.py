#!/usr/bin/env python3
# ============================================================================
#  loop_response.py       z-domain check of the loop coefficients
# ============================================================================

import argparse
import sys

import numpy as np

FREF_HZ = 100e6

# pipeline of the RTL: codes of FREF edge n change at n + latency + landing
# reference periods, the landing set by the falling CKR edge 0.53 to 0.56 of
# a period after FREF and at most 2 ns of output and driver delay. Tracking
# codes leave the modulator at loop edge 4 after the capture, the integrator
# steps at edge 5 and reaches the codes of the word after, and the PVT and
# acquisition codes leave their registers at edge 5.
PROPORTIONAL_LATENCY = 4
INTEGRAL_LATENCY = 9
GEAR_LATENCY = 5
LANDINGS = (0.53, 0.76)

# tracking alpha 11 / 256, and the integral step the proportional step
# shifted right by 8
ALPHA = 11 / 256
RHO = ALPHA / 256
ALPHA_PVT = 2 ** -3
ALPHA_ACQ = 2 ** -4
TERM_ERROR = 0.0233                   # worst three-term gain pick
GAINS = (0.9, 1.0, 1.1)
PVT_SPREAD = (8e6 / 10.6e6, 14e6 / 10.6e6)
ACQ_SPREAD = (0.75, 1.33)


class ResponseError(ValueError):
    pass


# ----------------------------------------------------------------------------
#  Loop
# ----------------------------------------------------------------------------

def code_delay(inverse_z, latency, landing):
    """Phase advance per code change: the code of edge n acts from n + latency + landing."""
    if not 0.0 <= landing < 1.0 or latency < 0:
        raise ResponseError(f"latency {latency} with landing {landing} is not a delay")
    return inverse_z ** (latency + 1) * ((1.0 - landing) + landing * inverse_z)


def closed_loop(frequencies, alpha, rho, landing, gain=1.0, proportional_gain=1.0,
                proportional_latency=PROPORTIONAL_LATENCY, integral_latency=INTEGRAL_LATENCY):
    """Transfer from the reference phase to the oscillator phase."""
    inverse_z = np.exp(-2j * np.pi * np.asarray(frequencies) / FREF_HZ)
    accumulate = 1.0 / (1.0 - inverse_z)
    open_loop = gain * accumulate * (proportional_gain * alpha * code_delay(inverse_z, proportional_latency, landing)
                                     + rho * accumulate * code_delay(inverse_z, integral_latency, landing))
    return open_loop / (1.0 + open_loop)


def bandwidth_hz(frequencies, response):
    """First frequency where the magnitude falls below -3 dB, interpolated in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    level = 20 * np.log10(np.abs(response))
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(level)):
        raise ResponseError("frequencies must rise and the response must be finite")
    below = np.nonzero(level < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ResponseError("the response never crosses -3 dB inside the range")
    k = below[0]
    share = (level[k - 1] + 3.0) / (level[k - 1] - level[k])
    return float(np.exp(np.log(frequencies[k - 1]) + share * (np.log(frequencies[k]) - np.log(frequencies[k - 1]))))


def peaking_db(response):
    return float(np.max(20 * np.log10(np.abs(response))))


def pole_radius(alpha, latency, landing):
    """Largest pole of a proportional gear: e[k] - e[k-1] = -alpha ((1-d) e[k-L-1] + d e[k-L-2])."""
    coefficients = np.zeros(latency + 3)
    coefficients[0], coefficients[1] = 1.0, -1.0
    coefficients[latency + 1] += alpha * (1.0 - landing)
    coefficients[latency + 2] += alpha * landing
    return float(np.max(np.abs(np.roots(coefficients))))


def stable_limit(latency, landing):
    """Largest proportional gain whose poles stay inside the unit circle."""
    low, high = 0.0, 2.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if pole_radius(middle, latency, landing) < 1.0 else (low, middle)
    return low


def frequency_grid():
    return np.logspace(4, np.log10(0.499 * FREF_HZ), 20000)


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bandwidth and peaking of the tracking loop in the z-domain.")
    parser.add_argument("--alpha", type=float, default=ALPHA)
    parser.add_argument("--rho", type=float, default=RHO)
    args = parser.parse_args(argv)

    grid = frequency_grid()
    print(f"alpha {args.alpha:.6f}, rho {args.rho:.3e}, proportional latency {PROPORTIONAL_LATENCY}, "
          f"integral latency {INTEGRAL_LATENCY}, landing {LANDINGS[0]} to {LANDINGS[1]}")
    worst = {"low": np.inf, "high": 0.0, "peak": -np.inf}
    for landing in LANDINGS:
        for gain in GAINS:
            response = closed_loop(grid, args.alpha, args.rho, landing, gain)
            width, peak = bandwidth_hz(grid, response), peaking_db(response)
            print(f"  landing {landing:.2f}  gain {gain:.2f}  bandwidth {width / 1e6:.3f} MHz  peaking {peak:.2f} dB")
            worst["low"] = min(worst["low"], width)
            worst["high"] = max(worst["high"], width)
            worst["peak"] = max(worst["peak"], peak)
        for gain, term in ((GAINS[0], 1 - TERM_ERROR), (GAINS[-1], 1 + TERM_ERROR)):
            response = closed_loop(grid, args.alpha, args.rho, landing, gain, term)
            width, peak = bandwidth_hz(grid, response), peaking_db(response)
            print(f"  landing {landing:.2f}  gain {gain:.2f}, terms {term:.3f}  bandwidth {width / 1e6:.3f} MHz  "
                  f"peaking {peak:.2f} dB")
            worst["low"] = min(worst["low"], width)
            worst["high"] = max(worst["high"], width)
            worst["peak"] = max(worst["peak"], peak)
    limit = min(stable_limit(GEAR_LATENCY, landing) for landing in LANDINGS)
    for name, alpha, spread in (("pvt", ALPHA_PVT, PVT_SPREAD), ("acq", ALPHA_ACQ, ACQ_SPREAD)):
        radius = max(pole_radius(alpha * scale, GEAR_LATENCY, landing) for scale in spread for landing in LANDINGS)
        print(f"loop_response.{name}_pole_radius = {radius:.4f}")
        print(f"loop_response.{name}_gain_margin = {limit / (alpha * max(spread)):.3f}")
    print(f"loop_response.bandwidth_low_mhz = {worst['low'] / 1e6:.4f}")
    print(f"loop_response.bandwidth_high_mhz = {worst['high'] / 1e6:.4f}")
    print(f"loop_response.peaking_db = {worst['peak']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
