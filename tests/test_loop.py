# ============================================================================
#  test_loop.py           Phase error and correction measurements
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from loop import (FREF_HZ, TDC_READ_S, LoopError, aligned_lag, correction_gain, largest_error, read_cosim_log,  # noqa: E402
                  waveform_phase, tdc_times)


# ----------------------------------------------------------------------------
#  Oscillator phase at the reference edges
# ----------------------------------------------------------------------------

def test_phase_of_a_known_oscillator():
    ckv = np.arange(200) * 0.5e-9 + 0.1e-9
    fref = np.array([1.35e-9, 11.35e-9, 21.1e-9])
    assert waveform_phase(fref, ckv) == pytest.approx([2.5, 22.5, 42.0])


def test_phase_follows_a_slower_oscillator():
    ckv = np.arange(100) / 1.95e9
    fref = np.array([10e-9, 20e-9])
    assert np.diff(waveform_phase(fref, ckv))[0] == pytest.approx(19.5, abs=1e-9)


def test_phase_refuses_edges_out_of_order_or_outside():
    ckv = np.arange(20) * 0.5e-9
    with pytest.raises(LoopError):
        waveform_phase(np.array([2e-9]), ckv[::-1])
    with pytest.raises(LoopError):
        waveform_phase(np.array([3e-9, 2e-9]), ckv)
    with pytest.raises(LoopError):
        waveform_phase(np.array([20e-9]), ckv)


# ----------------------------------------------------------------------------
#  Logic word against waveform
# ----------------------------------------------------------------------------

def test_lag_and_offset_of_the_logic_word():
    wave = np.sin(np.arange(40) * 0.7) * 0.1
    logic = np.concatenate([[0.0, 0.0], wave + 0.02])
    lag, spread, offset = aligned_lag(logic, wave)
    assert lag == 2
    assert spread == pytest.approx(0.0, abs=1e-12)
    assert offset == pytest.approx(0.02)


def test_largest_error_takes_the_magnitude_in_both_orders():
    assert largest_error([0.0, 0.01, -0.03, 0.02, 0.5], 1, 3) == pytest.approx(0.03)
    assert largest_error([0.0, -0.01, 0.03, -0.02, 0.5], 1, 3) == pytest.approx(0.03)
    with pytest.raises(LoopError):
        largest_error([0.0, 0.01], 1, 3)


# ----------------------------------------------------------------------------
#  Correction sign
# ----------------------------------------------------------------------------

def test_correction_gain_of_a_known_loop():
    rng = np.random.default_rng(1)
    error = rng.normal(0, 0.05, 60)
    frequency = 2.01e9 + np.concatenate([[0.0] * 3, 3 / 64 * FREF_HZ * error[:-3]])
    assert correction_gain(error, frequency, 3) == pytest.approx(1.0, rel=1e-6)
    assert correction_gain(error, 2 * frequency - 2.01e9, 3) == pytest.approx(2.0, rel=1e-6)
    assert correction_gain(error, 2 * 2.01e9 - frequency, 3) == pytest.approx(-1.0, rel=1e-6)


def test_correction_gain_needs_a_moving_error():
    with pytest.raises(LoopError):
        correction_gain(np.zeros(20), np.full(20, 2e9), 3)


# ----------------------------------------------------------------------------
#  The logic's log
# ----------------------------------------------------------------------------

HEADER = "time_ps gear phase_error phv phr pvt acq integrator trk check_fail\n"


def test_reading_the_log(tmp_path):
    path = tmp_path / "cosim.log"
    path.write_text(HEADER + "25000 3 -12 5 6 11 41 600000 9 0\n35000 3 7 5 6 11 41 600100 10 1\n")
    log = read_cosim_log(path)
    assert list(log["phase_error"]) == [-12, 7]
    assert list(log["check_fail"]) == [0, 1]


@pytest.mark.parametrize("text", ["", HEADER, HEADER.replace("gear ", "") + "1 2 3 4 5 6 7 8 9\n",
                                  HEADER + "25000 3 x 5 6 11 41 600000 9 0\n", HEADER + "25000 3 -12 5\n"])
def test_garbled_logs_fail(tmp_path, text):
    path = tmp_path / "cosim.log"
    path.write_text(text)
    with pytest.raises(LoopError):
        read_cosim_log(path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(LoopError):
        read_cosim_log(tmp_path / "absent.log")


def tdc_wave(codes, edges):
    """Codes held from each FREF edge plus the read delay until the next edge."""
    times = np.sort(np.concatenate([edges + TDC_READ_S - 1e-10, edges + TDC_READ_S + 1e-10]))
    wave = {"time": times}
    for k in range(88):
        wave[f"v(q{k})"] = np.array([1.8 * codes[min(int(np.searchsorted(edges + TDC_READ_S, time)) - 1, len(codes) - 1)][k]
                                     if time > edges[0] + TDC_READ_S else 0.0 for time in times])
    return wave


def ckv_code(first_rise, high, low):
    period = high + low
    return [int((k - first_rise) % period < high) for k in range(88)]


def test_tdc_times_of_known_codes_in_both_orders():
    edges = np.array([3e-9, 13e-9, 23e-9])
    wave = tdc_wave([ckv_code(5, 30, 28), ckv_code(5, 30, 28), ckv_code(12, 32, 26)], edges)
    assert tdc_times(wave, edges, 1.8) == pytest.approx((31.0, 27.0))
    wave = tdc_wave([ckv_code(5, 30, 28), ckv_code(12, 32, 26), ckv_code(5, 30, 28)], edges)
    assert tdc_times(wave, edges, 1.8) == pytest.approx((31.0, 27.0))


def test_tdc_times_take_one_time_for_a_missing_other():
    edges = np.array([3e-9, 13e-9])
    # a falling edge, then a rising edge and no second fall: only the low time shows
    code = [1] * 10 + [0] * 40 + [1] * 38
    wave = tdc_wave([code, code], edges)
    assert tdc_times(wave, edges, 1.8) == pytest.approx((40.0, 40.0))


def test_tdc_times_need_an_edge_pair():
    edges = np.array([3e-9, 13e-9])
    wave = tdc_wave([[1] * 88, [1] * 88], edges)
    with pytest.raises(LoopError):
        tdc_times(wave, edges, 1.8)
