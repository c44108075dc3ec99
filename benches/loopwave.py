# ============================================================================
#  loopwave.py            Loop phase, counts and gain from waveforms
# ============================================================================

import numpy as np


class WaveError(RuntimeError):
    pass


def _edges(name, edges, least=2):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < least:
        raise WaveError(f"{name}: {edges.size} edges, at least {least} needed")
    if not np.all(np.isfinite(edges)):
        raise WaveError(f"{name}: an edge time is not a number")
    if np.any(np.diff(edges) <= 0):
        raise WaveError(f"{name}: edges are not in time order")
    return edges


# ----------------------------------------------------------------------------
#  Oscillator phase
# ----------------------------------------------------------------------------

def oscillator_phase(ckv_edges, times):
    """Oscillator phase in periods at each time, counted from the first edge, linear between edges."""
    ckv = _edges("oscillator", ckv_edges)
    times = np.asarray(times, float)
    index = np.searchsorted(ckv, times, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= ckv.size):
        raise WaveError("a reference edge lies outside the oscillator's edges")
    return index + (times - ckv[index]) / (ckv[index + 1] - ckv[index])


def phase_error(fref_edges, ckv_edges, fcw, start, start_error=0.0):
    """Reference phase less oscillator phase at every reference edge, in periods. The reference phase equals
    the oscillator's phase plus start_error at edge start, and advances by fcw every reference cycle, so a
    positive error is an oscillator that lags."""
    fref = _edges("reference", fref_edges)
    if not 0 <= start < fref.size:
        raise WaveError(f"start edge {start} is outside the {fref.size} reference edges")
    variable = oscillator_phase(ckv_edges, fref)
    reference = variable[start] + start_error + (np.arange(fref.size) - start) * fcw
    return reference - variable


def cycle_frequency(fref_edges, ckv_edges):
    """Mean oscillator frequency over each reference cycle, in Hz."""
    fref = _edges("reference", fref_edges)
    return np.diff(oscillator_phase(ckv_edges, fref)) / np.diff(fref)


# ----------------------------------------------------------------------------
#  Counts
# ----------------------------------------------------------------------------

def cycle_counts(fref_edges, ckv_edges):
    """Oscillator rising edges from each reference edge up to the next."""
    fref = _edges("reference", fref_edges)
    ckv = _edges("oscillator", ckv_edges)
    if ckv[0] > fref[0] or ckv[-1] < fref[-1]:
        raise WaveError("the oscillator's edges do not cover the reference cycles")
    return np.diff(np.searchsorted(ckv, fref, side="left"))


def count_errors(counts, fcw, check_failed=()):
    """Cycles whose count is neither the FCW's integer part nor one more, or whose count check failed in the
    logic; check_failed holds one flag for each of the same cycles, or is empty."""
    counts = np.asarray(counts)
    whole = int(np.floor(fcw))
    wrong = (counts != whole) & (counts != whole + 1)
    flags = np.asarray(check_failed, bool)
    if flags.size:
        if flags.shape != counts.shape:
            raise WaveError(f"{flags.size} count-check flags for {counts.size} cycles")
        wrong = wrong | flags
    return int(np.count_nonzero(wrong))


# ----------------------------------------------------------------------------
#  Logic word against waveform
# ----------------------------------------------------------------------------

def word_agreement(word, wave, lags):
    """The lag at which the logic's phase-error words best follow the waveform's, and their largest departure
    from the median difference there. word[k] is the word logged at the CKR edge after reference edge k (NaN
    where there is none) and wave[k] the waveform's error at edge k; word[k] is compared with wave[k - lag],
    on the same edges at every lag. Returns (lag, spread, offset), in the units of the inputs."""
    word, wave = np.asarray(word, float), np.asarray(wave, float)
    lags = sorted({lag for lag in lags if lag >= 0})
    if not lags:
        raise WaveError("no lag to try")
    edges = np.array([k for k in range(word.size)
                      if np.isfinite(word[k]) and k - lags[-1] >= 0 and k - lags[0] < wave.size], int)
    if edges.size < 3:
        raise WaveError("the logic's word and the waveform share fewer than three cycles at every lag")
    best = None
    for lag in lags:
        difference = word[edges] - wave[edges - lag]
        offset = float(np.median(difference))
        spread = float(np.max(np.abs(difference - offset)))
        if best is None or spread < best[1]:
            best = (lag, spread, offset)
    return best


# ----------------------------------------------------------------------------
#  Correction
# ----------------------------------------------------------------------------

def _delayed(error, latency, landing):
    """The error as the codes carry it into each reference cycle: a word of edge n reaches the banks at
    n + latency + landing periods, so cycle n + latency holds it for 1 - landing of its length."""
    if latency < 0 or not 0.0 <= landing < 1.0:
        raise WaveError(f"latency {latency} with landing {landing} is not a delay")
    padded = np.concatenate([np.zeros(latency + 1), error])
    return ((1.0 - landing) * padded[1:] + landing * padded[:-1])[:error.size]


def designed_correction(error, alpha, rho, latency, landing=0.0, integral_latency=None):
    """Frequency raise that the designed filter makes in each reference cycle, in reference frequencies:
    alpha times the error that the proportional path carries into the cycle, plus rho times the sum of the
    errors that the integral path has carried, integral_latency cycles late (latency where not given)."""
    error = np.asarray(error, float)
    integral_latency = latency if integral_latency is None else integral_latency
    return alpha * _delayed(error, latency, landing) + rho * np.cumsum(_delayed(error, integral_latency, landing))


def correction_gain(error, frequency_hz, alpha, rho, latency, fref_hz, landing=0.0, integral_latency=None):
    """Measured frequency change against the designed filter's, as a share of it: the slope of the cycle
    frequencies on the designed raise, with the locked frequency fitted beside it."""
    error = np.asarray(error, float)
    frequency_hz = np.asarray(frequency_hz, float)
    if frequency_hz.size != error.size:
        raise WaveError(f"{frequency_hz.size} cycle frequencies for {error.size} errors")
    raise_hz = designed_correction(error, alpha, rho, latency, landing, integral_latency) * fref_hz
    if np.ptp(raise_hz) == 0:
        raise WaveError("the designed correction never moves, so the gain can't be seen")
    design = np.column_stack([np.ones(error.size), raise_hz])
    locked_hz, gain = np.linalg.lstsq(design, frequency_hz, rcond=None)[0]
    return float(gain)


# ----------------------------------------------------------------------------
#  Step response and settling
# ----------------------------------------------------------------------------

def step_response(error, step):
    """Phase error's change since the last edge before the step."""
    error = np.asarray(error, float)
    if not 1 <= step < error.size:
        raise WaveError(f"step edge {step} leaves no cycle before or after it in {error.size}")
    if not np.all(np.isfinite(error)):
        raise WaveError("a phase error is not a number")
    return error[step:] - error[step - 1]


def step_mismatch_pct(model_error, transistor_error, step):
    """Largest difference of the model's step response from the transistors', as a share of the
    transistors' largest change, in percent."""
    model_error = np.asarray(model_error, float)
    transistor_error = np.asarray(transistor_error, float)
    if model_error.shape != transistor_error.shape:
        raise WaveError(f"the model gives {model_error.size} cycles and the transistors {transistor_error.size}")
    model = step_response(model_error, step)
    transistors = step_response(transistor_error, step)
    largest = np.max(np.abs(transistors))
    if largest == 0:
        raise WaveError("the transistors' phase error did not move at the step")
    return float(100 * np.max(np.abs(model - transistors)) / largest)


def largest_error(error, first, count):
    """Largest magnitude of the phase error over count cycles from first."""
    window = np.asarray(error, float)[first:first + count]
    if first < 0 or window.size != count:
        raise WaveError(f"only {window.size} of {count} cycles from {first} exist")
    if not np.all(np.isfinite(window)):
        raise WaveError("a phase error is not a number")
    return float(np.max(np.abs(window)))
