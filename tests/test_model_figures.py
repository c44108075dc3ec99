# ============================================================================
#  test_model_figures.py  Loop figures of the model
# ============================================================================

import numpy as np
import pytest

from model import figures, run
from model.waveform import ModelError

FREF = 100e6


def times(count):
    return 5e-9 + np.arange(count) / FREF


# ----------------------------------------------------------------------------
#  Phase error and lock time
# ----------------------------------------------------------------------------

def test_phase_error_is_positive_when_ckv_leads():
    cycles = np.arange(400)
    lead = np.where(cycles == 100, 0.01, 0.0)           # one cycle 0.01 period ahead
    phase = 0.37 + 20.25 * cycles + lead
    error = figures.phase_error(phase, cycles, 20.25, FREF, slice(-200, None))
    period = 1 / (20.25 * FREF)
    assert error[100] == pytest.approx(0.01 * period, rel=1e-6)
    assert np.max(np.abs(np.delete(error, 100))) < 1e-18


def test_lock_time_of_a_known_trace():
    count = 1000
    error = np.zeros(count)
    error[:600] = 50e-12 * (600 - np.arange(600)) / 300   # under 20 ps from cycle 481
    error[450] = 0.0                                      # a dip that does not count as lock
    t = times(count)
    assert figures.lock_time(t, error) == pytest.approx(t[481])


def test_lock_time_sees_a_late_excursion():
    error = np.zeros(1000)
    error[700] = -25e-12
    t = times(1000)
    assert figures.lock_time(t, error) == pytest.approx(t[701])


def test_lock_time_fails_without_lock():
    t = times(1000)
    with pytest.raises(ModelError):
        figures.lock_time(t, np.full(1000, 30e-12))
    error = np.zeros(1000)
    error[-50] = 30e-12                                   # locked for fewer than 200 cycles at the end
    with pytest.raises(ModelError):
        figures.lock_time(t, error)


@pytest.mark.parametrize("bad", [np.array([0.0, np.nan, 0.0]), np.zeros(2)])
def test_lock_time_refuses_garbled_input(bad):
    with pytest.raises(ModelError):
        figures.lock_time(times(3), bad)


def lock_record(lock_cycle, fcw):
    cycles = np.arange(1500)
    phase = fcw * cycles + np.where(cycles < lock_cycle, 0.1, 0.0)
    return {"n": cycles, "nominal": times(1500), "phase_nominal": phase, "fcw": np.asarray(fcw),
            "release_s": np.asarray(times(1500)[4])}


@pytest.mark.parametrize("low, high", [(300, 700), (700, 300)])
def test_lock_figures_take_the_worse_fcw(low, high):
    found = run.lock_figures({"lock_low": lock_record(low, 19.5), "lock_high": lock_record(high, 20.5)})
    assert found["lock_time_us"] == pytest.approx((700 - 4) / FREF * 1e6)
    assert found["lock_time_us_low"] == pytest.approx((low - 4) / FREF * 1e6)
    assert found["lock_time_us_high"] == pytest.approx((high - 4) / FREF * 1e6)


def test_lock_figures_need_both_cases():
    with pytest.raises(ModelError):
        run.lock_figures({"lock_low": lock_record(300, 19.5)})


def test_largest_after_ignores_the_past():
    error = np.zeros(100)
    error[10], error[60] = 90e-12, -7e-12
    t = times(100)
    assert figures.largest_after(t, error, t[50]) == pytest.approx(7e-12)
    with pytest.raises(ModelError):
        figures.largest_after(t, error, t[-1] + 1e-9)


# ----------------------------------------------------------------------------
#  Closed-loop response
# ----------------------------------------------------------------------------

def second_order(frequency, natural_hz, damping):
    """Type-II PLL response from reference phase to output phase."""
    s = 2j * np.pi * frequency
    wn = 2 * np.pi * natural_hz
    return (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)


def exact_bandwidth_peaking(natural_hz, damping):
    grid = np.logspace(4, 8, 400001)
    level = 20 * np.log10(np.abs(second_order(grid, natural_hz, damping)))
    return grid[np.nonzero(level < -3)[0][0]], level.max()


@pytest.mark.parametrize("natural_hz, damping", [(0.45e6, 0.8), (0.9e6, 0.8), (0.45e6, 0.5)])
def test_bandwidth_and_peaking_of_a_known_response(natural_hz, damping):
    record, bins = 4096, np.array([4, 6, 8, 10, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 52, 58, 66, 80, 104, 140])
    rng = np.random.default_rng(3)
    phases = rng.uniform(0, 2 * np.pi, bins.size)
    n = np.arange(record)
    stimulus = np.zeros(n.size)
    response = np.zeros(n.size)
    for bin_, phase in zip(bins, phases):
        h = second_order(bin_ * FREF / record, natural_hz, damping)
        stimulus += 3e-12 * np.sin(2 * np.pi * bin_ * n / record + phase)
        response += 3e-12 * np.abs(h) * np.sin(2 * np.pi * bin_ * n / record + phase + np.angle(h))
    measured = figures.tone_response(stimulus, response, bins, record)
    bandwidth, peaking = figures.bandwidth_peaking(bins * FREF / record, measured)
    exact_bandwidth, exact_peaking = exact_bandwidth_peaking(natural_hz, damping)
    assert bandwidth == pytest.approx(exact_bandwidth, rel=0.03)
    assert peaking == pytest.approx(exact_peaking, abs=0.3)


def test_response_of_an_inversion_and_a_half():
    record, bins = 1024, np.array([8, 24, 72])
    n = np.arange(record)
    stimulus = sum(np.sin(2 * np.pi * b * n / record) for b in bins)
    assert np.allclose(figures.tone_response(stimulus, -stimulus, bins, record), -1)
    assert np.allclose(figures.tone_response(stimulus, 0.5 * stimulus, bins, record), 0.5, atol=0.01)


def test_response_fails_without_a_crossing_or_stimulus():
    with pytest.raises(ModelError):
        figures.bandwidth_peaking([1e5, 1e6], [1.0, 0.9])
    with pytest.raises(ModelError):
        figures.bandwidth_peaking([1e6, 1e5], [1.0, 0.1])
    record = 256
    n = np.arange(record)
    with pytest.raises(ModelError):
        figures.tone_response(np.sin(2 * np.pi * 3 * n / record), n * 0.0, [3, 5], record)
    with pytest.raises(ModelError):
        figures.tone_response(np.zeros(10), np.zeros(10), [1], record)


# ----------------------------------------------------------------------------
#  Lost reference
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [[1e-6, 1.0235e-6], [1.0235e-6, 1e-6]])
def test_freeze_counts_periods_to_the_last_change(changes):
    assert figures.freeze_periods(changes, 1.0e-6, 1e-8) == pytest.approx(2.35)


def test_freeze_is_none_once_the_codes_stopped():
    assert figures.freeze_periods([0.5e-6], 1.0e-6, 1e-8) == 0.0


def test_freeze_refuses_missing_input():
    with pytest.raises(ModelError):
        figures.freeze_periods([], 1e-6, 1e-8)
    with pytest.raises(ModelError):
        figures.freeze_periods([1e-6], np.nan, 1e-8)


@pytest.mark.parametrize("held", [2.0002e9, 1.9998e9])
def test_holdover_ppm(held):
    assert figures.holdover_ppm(2.0e9, held) == pytest.approx(100.0)


def test_holdover_refuses_missing_frequency():
    with pytest.raises(ModelError):
        figures.holdover_ppm(2e9, np.nan)
    with pytest.raises(ModelError):
        figures.holdover_ppm(0.0, 2e9)


def test_mean_frequency_from_phase():
    t = times(11)
    assert figures.mean_frequency(3.0 + 2.01e9 * (t - t[0]), t) == pytest.approx(2.01e9)


# ----------------------------------------------------------------------------
#  Outage case
# ----------------------------------------------------------------------------

def outage_record(changes_at, held_hz, locked_hz=2.001e9, first=300, last=399):
    """A record whose codes change at the given cycles before an outage from first to last, and whose CKV runs
    at the locked frequency, then at the held one while the reference is missing."""
    count = 600
    nominal = times(count)
    present = np.ones(count, int)
    present[first:last + 1] = 0
    frequency = np.where((np.arange(count) > first) & (np.arange(count) <= last + 1), held_hz, locked_hz)
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(nominal))])
    cells = np.full(count, 8)
    for cycle in changes_at:
        cells[cycle:] += 1
    ckr = np.where(present == 1, nominal + 0.6e-9, np.nan)
    ckr_fall = np.where(present == 1, nominal + 5.6e-9, np.nan)
    return {"n": np.arange(count), "nominal": nominal, "fref": np.where(present == 1, nominal, np.nan), "ckr": ckr,
            "ckr_fall": ckr_fall,
            "present": present, "phase_nominal": phase, "fcw": np.asarray(20.01), "pvt": np.full(count, 16),
            "acq": np.full(count, 32), "cells": cells}


@pytest.mark.parametrize("changes", [[100, 299], [299, 100]])
def test_outage_figures_from_a_known_record(changes):
    record = outage_record(changes, held_hz=2.001e9 * (1 + 150e-6))
    found = run.outage_figures({"outage": record}, {"code_delays": {"pvt": 0.3e-9, "acq": 0.3e-9, "cells": 0.4e-9}})
    # the last change is at the falling CKR edge of cycle 299, 5.6 ns after FREF, and lands 0.4 ns later
    assert found["freeze_periods"] == pytest.approx(0.6, abs=1e-6)
    assert found["holdover_ppm"] == pytest.approx(150, rel=0.02)


def test_outage_figures_need_a_lost_reference():
    record = outage_record([100], held_hz=2.001e9)
    record["present"][:] = 1
    with pytest.raises(ModelError):
        run.outage_figures({"outage": record}, {"code_delays": {"pvt": 0.3e-9, "acq": 0.3e-9, "cells": 0.4e-9}})


# ----------------------------------------------------------------------------
#  Temperature ramp: bank range against need
# ----------------------------------------------------------------------------

def ramp_case(coefficient, locked_acq=40, bump_s=0.0):
    """A ramp record locked at acquisition code 40, where the oscillator runs at 2.0 GHz, with 2.02 GHz at
    code 0 and 1.98 GHz at code 63 (1/f^2 linear in the code), and a phase error bump after the event."""
    count = 2000
    n = np.arange(count)
    fcw = 20.01
    phase = fcw * n + np.where(n == 1500, bump_s * fcw * FREF, 0.0)
    inverse = {40: 1 / 2.0e9 ** 2, 0: 1 / 2.02e9 ** 2}
    weight = (inverse[40] - inverse[0]) / 40
    bits = [0.0] * 5 + [weight * 2 ** bit for bit in range(6)]
    parameters = {"oscillator": {"inverse_square_constant": inverse[0] - 8 * 1e-25, "inverse_square_bits": bits,
                                 "inverse_square_cell": 1e-25, "temperature_per_c": coefficient, "temp": 27.0}}
    record = {"n": n, "nominal": times(count), "phase_nominal": phase, "fcw": np.asarray(fcw),
              "event_s": np.asarray(times(count)[1000]), "pvt": np.full(count, 16), "acq": np.full(count, locked_acq),
              "cells": np.full(count, 8), "present": np.ones(count, int)}
    return {"temperature_ramp": record}, parameters


def test_ramp_needs_the_coefficient_times_the_range_and_has_the_acquisition_span_left():
    results, parameters = ramp_case(-80e-6)
    found = run.ramp_figures(results, parameters)
    # -80 ppm/C: the oscillator is 1.00536 times as fast at -40 C as at 27 C and 0.99216 times at 125 C
    assert found["temperature_ramp_needed_mhz"] == pytest.approx((1.00536 / 0.99216 - 1) * 2001, rel=1e-4)
    # warming needs fewer cells, and code 0 lies 1% above code 40
    assert found["temperature_ramp_acq_range_mhz"] == pytest.approx(0.01 * 2001, rel=1e-3)
    assert found["temperature_ramp_locked_acq"] == 40
    assert found["temperature_ramp_lock_kept"] == 1.0


def test_a_rising_coefficient_uses_the_other_end_of_the_bank():
    results, parameters = ramp_case(+80e-6)
    found = run.ramp_figures(results, parameters)
    top = 1 / np.sqrt(1 / 2.0e9 ** 2 + (1 / 2.0e9 ** 2 - 1 / 2.02e9 ** 2) / 40 * 23)
    assert found["temperature_ramp_acq_range_mhz"] == pytest.approx((1 - top / 2.0e9) * 2001, rel=1e-3)
    assert found["temperature_ramp_needed_mhz"] == pytest.approx((1 - 0.99464 / 1.00784) * 2001, rel=1e-4)


def test_a_ramp_error_over_the_loss_of_lock_threshold_is_lock_lost():
    results, parameters = ramp_case(-80e-6, bump_s=150e-12)
    assert run.ramp_figures(results, parameters)["temperature_ramp_lock_kept"] == 0.0
    del results["temperature_ramp"]
    with pytest.raises(ModelError):
        run.ramp_figures(results, parameters)
