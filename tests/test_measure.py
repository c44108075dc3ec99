# ============================================================================
#  test_measure.py        Edge and frequency measurements
# ============================================================================

import sys
import pathlib

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

from measure import (MeasureError, crossings, differential_frequency, frequency, pulse_widths,
                     read_wrdata)


def sine(frequency_hz, cycles=20, steps=200, phase=0.0):
    time = np.arange(cycles * steps + 1) / (steps * frequency_hz)
    return time, np.sin(2 * np.pi * frequency_hz * time + phase)


# ----------------------------------------------------------------------------
#  Crossings and frequency
# ----------------------------------------------------------------------------

def test_frequency_of_a_known_sine():
    time, value = sine(2.0e9)
    assert frequency(crossings(time, value, 0.0)) == pytest.approx(2.0e9, rel=1e-6)


def test_rising_and_falling_edges_are_half_a_period_apart():
    time, value = sine(1.0e9, phase=0.3)
    rises, falls = crossings(time, value, 0.0, "rise"), crossings(time, value, 0.0, "fall")
    first_fall_after = falls[falls > rises[0]][0]
    assert first_fall_after - rises[0] == pytest.approx(0.5e-9, rel=1e-4)
    assert rises[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * 1e9), rel=1e-4)


def test_differential_frequency_sees_the_difference_not_either_side():
    time, value = sine(1.95e9, cycles=30)
    common = 1.8 + 0.3 * np.sin(2 * np.pi * 0.9e9 * time)
    plus, minus = common + 0.4 * value, common - 0.4 * value
    assert differential_frequency(time, plus, minus, 2e-9, 14e-9) == pytest.approx(1.95e9, rel=1e-5)
    assert differential_frequency(time, minus, plus, 2e-9, 14e-9) == pytest.approx(1.95e9, rel=1e-5)


def test_pulse_widths_of_an_unequal_clock():
    time = np.arange(0, 20e-9, 1e-12)
    value = ((time % 1e-9) < 0.3e-9).astype(float)
    high, low = pulse_widths(time, value, 0.5)
    assert np.all(np.abs(high - 0.3e-9) < 2e-12)
    assert np.all(np.abs(low - 0.7e-9) < 2e-12)
    inverted_high, inverted_low = pulse_widths(time, 1 - value, 0.5)
    assert np.all(np.abs(inverted_high - 0.7e-9) < 2e-12)
    assert np.all(np.abs(inverted_low - 0.3e-9) < 2e-12)


def test_too_few_or_unordered_edges_fail():
    with pytest.raises(MeasureError):
        frequency([1e-9, 2e-9])
    with pytest.raises(MeasureError):
        frequency([1e-9, 3e-9, 2e-9])
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "up")


# ----------------------------------------------------------------------------
#  Waveform files
# ----------------------------------------------------------------------------

def test_reading_a_waveform_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-12 0.5 0.9\n 2e-12 1 0.8\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == pytest.approx(0.8)


@pytest.mark.parametrize("text", ["", "v(a) time\n0 1\n", " time v(a)\n0 1\n1e-12\n", " time v(a)\n0 x\n",
                                  " time v(a)\n1e-12 0\n0 1\n"])
def test_garbled_waveform_files_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")
