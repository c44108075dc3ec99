# ============================================================================
#  figures.py             Loop figures from the model's edges
# ============================================================================

import numpy as np

from .waveform import ModelError

LOCK_LIMIT_S = 20e-12
LOCK_HOLD_CYCLES = 200
OFFSET_CYCLES = 200


def _series(*arrays):
    arrays = [np.asarray(array, float) for array in arrays]
    size = arrays[0].size
    if size == 0 or any(array.shape != (size,) for array in arrays):
        raise ModelError("the series are empty or of unequal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ModelError("a series holds a value that is not a number")
    return arrays


# ----------------------------------------------------------------------------
#  Phase error
# ----------------------------------------------------------------------------


def phase_error(phase, cycles, fcw, reference_hz, offset_window):
    """CKV phase at each reference edge against FCW times the edge count, in seconds, less the loop's static
    offset, which is the median over the cycles in offset_window (a slice). A positive error is CKV ahead."""
    phase, cycles = _series(phase, cycles)
    if not 19 <= fcw <= 21:
        raise ModelError(f"FCW {fcw} lies outside the oscillator's range")
    excess = phase - fcw * cycles
    window = excess[offset_window]
    if window.size == 0:
        raise ModelError("the offset window holds no cycle")
    return (excess - np.median(window)) / (fcw * reference_hz)


def lock_time(times, error, limit=LOCK_LIMIT_S, hold=LOCK_HOLD_CYCLES):
    """Time of the first cycle from which the error stays under the limit to the end of the record."""
    times, error = _series(times, error)
    if np.any(np.diff(times) <= 0):
        raise ModelError("the cycle times are not in order")
    outside = np.nonzero(np.abs(error) >= limit)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if times.size - first < hold:
        raise ModelError(f"the phase error stays under {limit * 1e12:.0f} ps for only {times.size - first} cycles "
                         f"at the end of the record, fewer than {hold}")
    return float(times[first])


def largest_after(times, error, event):
    """Largest error magnitude from an event on."""
    times, error = _series(times, error)
    after = times >= event
    if not np.any(after):
        raise ModelError("the record ends before the event")
    return float(np.max(np.abs(error[after])))


# ----------------------------------------------------------------------------
#  Closed-loop response
# ----------------------------------------------------------------------------


def tone_response(stimulus, response, bins, record):
    """Response over stimulus at each tone bin, from the discrete Fourier transform of whole records."""
    stimulus, response = _series(stimulus, response)
    if record < 8 or stimulus.size < record:
        raise ModelError(f"{stimulus.size} samples hold no record of {record}")
    count = stimulus.size // record
    bins = np.asarray(bins, int)
    if np.any(bins <= 0) or np.any(bins >= record // 2):
        raise ModelError("a tone bin lies outside the record's band")
    x = np.fft.rfft(stimulus[:count * record].reshape(count, record), axis=1).mean(axis=0)[bins]
    y = np.fft.rfft(response[:count * record].reshape(count, record), axis=1).mean(axis=0)[bins]
    if np.any(np.abs(x) < 1e-6 * np.max(np.abs(x))):
        raise ModelError("a tone bin holds no stimulus")
    return y / x


def bandwidth_peaking(frequencies, response):
    """-3 dB bandwidth, interpolated in log frequency, and peaking in dB (at least 0, since the response is 1
    at low frequency)."""
    frequencies, magnitude = _series(frequencies, np.abs(np.asarray(response)))
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ModelError("the tone frequencies must rise from above zero")
    level = 20 * np.log10(np.maximum(magnitude, 1e-30))
    if level[0] < -3:
        raise ModelError("the lowest tone is already below -3 dB")
    below = np.nonzero(level < -3)[0]
    if below.size == 0:
        raise ModelError("the response never falls to -3 dB within the tones")
    upper = below[0]
    lower = upper - 1
    share = (level[lower] + 3) / (level[lower] - level[upper])
    bandwidth = 10 ** (np.log10(frequencies[lower]) + share * np.log10(frequencies[upper] / frequencies[lower]))
    return float(bandwidth), float(max(0.0, np.max(level)))


# ----------------------------------------------------------------------------
#  Lost reference
# ----------------------------------------------------------------------------


def freeze_periods(change_times, last_edge, period):
    """Reference periods from the last reference edge to the last code change, none if the codes had already
    stopped."""
    change_times = np.asarray(change_times, float)
    if not np.isfinite(last_edge) or period <= 0 or not np.all(np.isfinite(change_times)):
        raise ModelError("the freeze needs a last reference edge, a period and finite change times")
    if change_times.size == 0:
        raise ModelError("the codes never changed, so the record shows no freeze")
    return float(max(0.0, (np.max(change_times) - last_edge) / period))


def holdover_ppm(locked_hz, held_hz):
    """Held frequency against the locked mean, in parts per million."""
    if not (np.isfinite(locked_hz) and np.isfinite(held_hz)) or locked_hz <= 0 or held_hz <= 0:
        raise ModelError("holdover needs two positive frequencies")
    return float(abs(held_hz / locked_hz - 1) * 1e6)


def mean_frequency(phase, times):
    """Mean frequency over a run of phases in cycles at times in seconds, first to last."""
    phase, times = _series(phase, times)
    if phase.size < 2 or times[-1] <= times[0]:
        raise ModelError("a mean frequency needs two samples in time order")
    return float((phase[-1] - phase[0]) / (times[-1] - times[0]))
