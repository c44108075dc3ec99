# ============================================================================
#  test_loopwave.py       Loop measurements on synthetic edges
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from loopwave import (WaveError, correction_gain, count_errors, cycle_counts, cycle_frequency,  # noqa: E402
                      designed_correction, largest_error, oscillator_phase, phase_error, step_mismatch_pct,
                      step_response, word_agreement)

FREF_HZ = 100e6
FCW     = 20 + 6554 / 65536
ALPHA   = 3 / 64
RHO     = 2 ** -11


# ----------------------------------------------------------------------------
#  A loop with a known answer
# ----------------------------------------------------------------------------

def closed_loop(gain=1.0, cycles=12, step_at=2, step_s=50e-12, latency=2, start_error=0.0, landing=0.0):
    """Reference and oscillator edges of a loop whose frequency follows the designed filter times gain."""
    fref = np.arange(cycles + 1) / FREF_HZ + np.where(np.arange(cycles + 1) >= step_at, step_s, 0.0)
    centre_hz = FCW * FREF_HZ
    error = [start_error]
    frequency = []
    for n in range(cycles):
        raise_cycles = designed_correction(np.array(error + [0.0] * latency), ALPHA, RHO, latency, landing)[n]
        frequency.append(centre_hz + gain * FREF_HZ * raise_cycles)
        advance = frequency[-1] * (fref[n + 1] - fref[n])
        error.append(error[-1] + FCW - advance)

    # oscillator phase, piecewise linear, from 3 ns before the first reference edge
    times = np.concatenate([[fref[0] - 3e-9], fref])
    rates = np.concatenate([[centre_hz], frequency])
    phase = np.concatenate([[0.0], np.cumsum(rates * np.diff(times))]) + 0.37
    ckv = []
    for k in range(1, int(phase[-1]) + 1):
        segment = np.searchsorted(phase, k) - 1
        ckv.append(times[segment] + (k - phase[segment]) / rates[segment])
    # a few edges past the last reference edge
    ckv += [ckv[-1] + (k + 1) / frequency[-1] for k in range(3)]
    return fref, np.array(ckv), np.array(error), np.array(frequency)


# ----------------------------------------------------------------------------
#  Phase
# ----------------------------------------------------------------------------

def test_phase_of_a_known_oscillator():
    ckv = np.arange(200) * 0.5e-9 + 0.1e-9
    assert oscillator_phase(ckv, [1.35e-9, 11.35e-9, 21.1e-9]) == pytest.approx([2.5, 22.5, 42.0])


def test_phase_error_of_a_known_loop_in_periods():
    # linear interpolation across a frequency change inside a period costs about 2e-5 of a period
    fref, ckv, error, _ = closed_loop()
    assert phase_error(fref, ckv, FCW, 0) == pytest.approx(error, abs=1e-4)


def test_a_slow_oscillator_lags():
    # 201 kHz slow is 0.00201 of a period lost each reference cycle
    ckv = np.arange(300) / (FCW * FREF_HZ - 201e3)
    fref = 1e-9 + np.arange(10) / FREF_HZ
    error = phase_error(fref, ckv, FCW, 0)
    assert np.diff(error) == pytest.approx(np.full(9, 201e3 / FREF_HZ), rel=1e-3)


def test_a_late_reference_edge_reads_as_a_lead():
    fref, ckv, error, _ = closed_loop(gain=0.0, step_s=50e-12)
    measured = phase_error(fref, ckv, FCW, 0)
    assert measured[2] - measured[1] == pytest.approx(-50e-12 * FCW * FREF_HZ, rel=1e-6)


def test_the_stated_start_error_offsets_every_edge():
    fref, ckv, _, _ = closed_loop()
    shifted = phase_error(fref, ckv, FCW, 3, start_error=0.1) - phase_error(fref, ckv, FCW, 3)
    assert shifted == pytest.approx(np.full(fref.size, 0.1))


def test_swapped_edges_fail_or_differ():
    fref, ckv, _, _ = closed_loop()
    with pytest.raises(WaveError):
        phase_error(ckv, fref, FCW, 0)
    # falling edges, half a period late, give a phase half a period behind
    falling = ckv + 0.5 / (FCW * FREF_HZ)
    difference = phase_error(fref[1:], falling, FCW, 0) - phase_error(fref[1:], ckv, FCW, 0)
    assert difference == pytest.approx(np.zeros(fref.size - 1), abs=0.01)
    assert oscillator_phase(falling, fref[1:])[0] - oscillator_phase(ckv, fref[1:])[0] != pytest.approx(0, abs=0.1)


def test_phase_refuses_bad_edges():
    ckv = np.arange(20) * 0.5e-9
    with pytest.raises(WaveError):
        oscillator_phase(ckv[::-1], [2e-9])
    with pytest.raises(WaveError):
        oscillator_phase(ckv, [20e-9])
    with pytest.raises(WaveError):
        oscillator_phase(np.array([0.0, np.nan, 1e-9]), [0.5e-9])
    with pytest.raises(WaveError):
        phase_error([3e-9, 2e-9], ckv, FCW, 0)
    with pytest.raises(WaveError):
        phase_error([3e-9, 4e-9], ckv, FCW, 5)


def test_cycle_frequency_of_a_known_loop():
    fref, ckv, _, frequency = closed_loop()
    assert cycle_frequency(fref, ckv) == pytest.approx(frequency, rel=1e-5)


# ----------------------------------------------------------------------------
#  Counts
# ----------------------------------------------------------------------------

def test_counts_of_a_locked_fractional_loop():
    fref, ckv, _, _ = closed_loop()
    counts = cycle_counts(fref, ckv)
    assert set(counts) <= {20, 21}
    assert np.sum(counts) == pytest.approx(FCW * (fref.size - 1), abs=1.0)
    assert count_errors(counts, FCW) == 0


def test_a_count_slip_is_an_error():
    fref, ckv, _, _ = closed_loop()
    slipped = np.delete(ckv, 100)
    counts = cycle_counts(fref, slipped)
    assert count_errors(counts, FCW) == 1
    assert count_errors(counts[::-1], FCW) == 1
    assert count_errors([20, 21, 22, 19, 20], 20.5) == 2


def test_a_failed_count_check_counts_once_per_cycle():
    assert count_errors([20, 21, 20], FCW, [False, True, False]) == 1
    assert count_errors([20, 22, 20], FCW, [False, True, False]) == 1
    assert count_errors([22, 21, 20], FCW, [False, True, False]) == 2
    with pytest.raises(WaveError):
        count_errors([20, 21, 20], FCW, [False, True])


def test_counts_need_covering_edges():
    with pytest.raises(WaveError):
        cycle_counts([0.0, 10e-9], np.arange(5, 30) * 0.5e-9)


# ----------------------------------------------------------------------------
#  Logic word
# ----------------------------------------------------------------------------

def test_word_lag_offset_and_spread():
    wave = np.sin(np.arange(40) * 0.7) * 0.1
    word = np.concatenate([[np.nan, np.nan], wave + 0.02])
    word[20] += 0.005
    lag, spread, offset = word_agreement(word, wave, range(6))
    assert lag == 2
    assert offset == pytest.approx(0.02)
    assert spread == pytest.approx(0.005)


def test_a_word_at_twice_the_waveform_spreads():
    wave = np.sin(np.arange(40) * 0.7) * 0.1
    _, spread, _ = word_agreement(2 * wave, wave, range(6))
    assert spread > 0.05


def test_a_short_lag_gains_nothing_from_fewer_cycles():
    wave = np.sin(np.arange(12) * 0.7) * 0.1
    word = np.concatenate([[np.nan] * 3, wave[:-3]])
    word[10] += 0.02
    assert word_agreement(word, wave, range(7))[0] == 3


def test_word_needs_shared_cycles():
    with pytest.raises(WaveError):
        word_agreement([np.nan, 0.1, 0.2], [0.0, 0.1, 0.2], range(3))
    with pytest.raises(WaveError):
        word_agreement([0.0, 0.1, 0.2], [0.0, 0.1, 0.2], [])


# ----------------------------------------------------------------------------
#  Correction
# ----------------------------------------------------------------------------

def test_designed_correction_delays_and_integrates():
    error = np.array([0.0, 1.0, 0.0, 0.0])
    assert designed_correction(error, 0.5, 0.25, 1) == pytest.approx([0.0, 0.0, 0.75, 0.25])


def test_designed_correction_lands_inside_a_cycle():
    # codes of edge 1 land 0.25 into cycle 2; the integral path is two cycles later
    error = np.array([0.0, 1.0, 0.0, 0.0, 0.0, 0.0])
    assert designed_correction(error, 1.0, 0.0, 1, 0.25) == pytest.approx([0.0, 0.0, 0.75, 0.25, 0.0, 0.0])
    assert designed_correction(error, 0.0, 1.0, 1, 0.25, 3) == pytest.approx([0.0, 0.0, 0.0, 0.0, 0.75, 1.0])
    with pytest.raises(WaveError):
        designed_correction(error, 1.0, 0.0, 1, 1.0)


@pytest.mark.parametrize("gain", [1.0, 0.6, 2.0, -0.5])
def test_correction_gain_of_a_known_loop(gain):
    fref, ckv, _, _ = closed_loop(gain=gain, cycles=10, step_s=60e-12)
    error = phase_error(fref, ckv, FCW, 0)[:-1]
    measured = correction_gain(error, cycle_frequency(fref, ckv), ALPHA, RHO, 2, FREF_HZ)
    assert measured == pytest.approx(gain, rel=0.01)


def test_correction_gain_at_the_wrong_latency_is_off():
    fref, ckv, _, _ = closed_loop(gain=1.0, cycles=10, step_s=60e-12, latency=4)
    error = phase_error(fref, ckv, FCW, 0)[:-1]
    assert correction_gain(error, cycle_frequency(fref, ckv), ALPHA, RHO, 4, FREF_HZ) == pytest.approx(1.0, rel=0.01)
    assert correction_gain(error, cycle_frequency(fref, ckv), ALPHA, RHO, 2, FREF_HZ) < 0.9


def test_correction_gain_at_the_wrong_landing_is_off():
    fref, ckv, _, _ = closed_loop(gain=1.0, cycles=12, step_s=60e-12, latency=4, landing=0.55)
    error = phase_error(fref, ckv, FCW, 0)[:-1]
    frequency = cycle_frequency(fref, ckv)
    assert correction_gain(error, frequency, ALPHA, RHO, 4, FREF_HZ, 0.55) == pytest.approx(1.0, rel=0.01)
    assert correction_gain(error, frequency, ALPHA, RHO, 4, FREF_HZ, 0.0) < 0.95
    assert correction_gain(error, frequency, ALPHA, RHO, 5, FREF_HZ, 0.0) < 0.95
    assert correction_gain(error, frequency, ALPHA, RHO, 3, FREF_HZ, 0.55) < 0.95


def test_correction_gain_needs_a_moving_error_and_equal_lengths():
    with pytest.raises(WaveError):
        correction_gain(np.zeros(10), np.full(10, 2e9), ALPHA, RHO, 2, FREF_HZ)
    with pytest.raises(WaveError):
        correction_gain(np.ones(10), np.full(9, 2e9), ALPHA, RHO, 2, FREF_HZ)


# ----------------------------------------------------------------------------
#  Step response
# ----------------------------------------------------------------------------

def step_errors(gain, cycles=10):
    fref, ckv, _, _ = closed_loop(gain=gain, cycles=cycles, step_s=60e-12)
    return phase_error(fref, ckv, FCW, 0) / (FCW * FREF_HZ)


def test_step_response_counts_from_the_edge_before_the_step():
    assert step_response([0.1, 0.1, -0.2, -0.15], 2) == pytest.approx([-0.3, -0.25])
    with pytest.raises(WaveError):
        step_response([0.1, 0.2], 0)
    with pytest.raises(WaveError):
        step_response([0.1, np.nan, 0.2], 1)


def test_same_loop_matches():
    assert step_mismatch_pct(step_errors(1.0), step_errors(1.0), 2) == pytest.approx(0.0, abs=1e-6)


def test_a_model_with_twice_the_gain_misses():
    transistors = step_errors(1.0, cycles=16)
    mismatch = step_mismatch_pct(step_errors(2.0, cycles=16), transistors, 2)
    assert mismatch > 20
    assert step_mismatch_pct(transistors, step_errors(2.0, cycles=16), 2) > 20


def test_a_model_of_the_wrong_sign_misses():
    transistors = step_errors(1.0, cycles=16)
    assert step_mismatch_pct(-transistors, transistors, 2) == pytest.approx(200.0)
    assert step_mismatch_pct(step_errors(-1.0, cycles=16), transistors, 2) > 20


def test_mismatch_needs_equal_runs_and_a_step():
    with pytest.raises(WaveError):
        step_mismatch_pct(np.zeros(10), np.zeros(11), 2)
    with pytest.raises(WaveError):
        step_mismatch_pct(np.zeros(10), np.zeros(10), 2)


# ----------------------------------------------------------------------------
#  Settling
# ----------------------------------------------------------------------------

def test_largest_error_in_both_orders():
    assert largest_error([0.0, 0.01, -0.03, 0.02, 0.5], 1, 3) == pytest.approx(0.03)
    assert largest_error([0.0, -0.01, 0.03, -0.02, 0.5], 1, 3) == pytest.approx(0.03)
    assert largest_error([0.0, 0.02, 0.01, -0.03, 0.5], 1, 3) == pytest.approx(0.03)


def test_largest_error_needs_the_whole_window():
    with pytest.raises(WaveError):
        largest_error([0.0, 0.01], 1, 3)
    with pytest.raises(WaveError):
        largest_error([0.0, np.nan, 0.01, 0.0], 1, 3)
