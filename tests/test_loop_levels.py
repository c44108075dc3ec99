# ============================================================================
#  test_loop_levels.py    TDC codes of a closed run on known inputs
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import loop_levels  # noqa: E402
from loop_levels import LevelError  # noqa: E402

PERIOD = 500e-12
STEP   = 8e-12


def ideal_code(delay, offset=20e-12, step=STEP, levels=88, high=0.55, moved=None):
    """Code of a TDC whose level k samples CKV at offset + k * step after FREF, CKV rising delay after
    FREF; moved maps a level to its threshold's error in seconds."""
    times = offset + step * np.arange(levels) + np.array([(moved or {}).get(k, 0.0) for k in range(levels)])
    phase = np.mod(times - delay, PERIOD)
    return (phase < high * PERIOD).astype(int)


# ----------------------------------------------------------------------------
#  Codes
# ----------------------------------------------------------------------------

def test_code_times_of_a_known_code():
    code = ideal_code(100e-12)
    rise, high, low = loop_levels.code_times(code)
    # CKV rises 80 ps after level 0 samples, so between levels 10 and 11
    assert rise == 11
    assert high == pytest.approx(0.55 * PERIOD / STEP, abs=1)
    assert low == pytest.approx(0.45 * PERIOD / STEP, abs=1)


def test_a_code_without_a_rise_fails():
    with pytest.raises(LevelError):
        loop_levels.code_times(np.ones(88, int))


def test_codes_need_every_level_and_a_time_inside_the_run():
    wave = {"time": np.array([0.0, 1e-9, 2e-9]), "v(q0)": np.array([0.0, 1.8, 1.8]),
            "v(q1)": np.array([1.8, 0.0, 0.0])}
    assert loop_levels.codes_at(wave, [0.5e-9], 2, 1.8).tolist() == [[1, 0]]
    with pytest.raises(LevelError):
        loop_levels.codes_at(wave, [0.5e-9], 3, 1.8)
    with pytest.raises(LevelError):
        loop_levels.codes_at(wave, [3e-9], 2, 1.8)


# ----------------------------------------------------------------------------
#  Edges
# ----------------------------------------------------------------------------

def test_next_rise_period_and_high_time():
    rise = np.arange(10) * PERIOD + np.array([0, 0, 0, 0, 10e-12, 10e-12, 10e-12, 10e-12, 10e-12, 10e-12])
    fall = rise[:-1] + 0.45 * PERIOD
    delay, period, high = loop_levels.next_rise([1.9e-9, 1.1e-9], rise, fall)
    assert delay == pytest.approx([2.01e-9 - 1.9e-9, 1.5e-9 - 1.1e-9])
    assert period == pytest.approx([PERIOD + 10e-12, PERIOD])
    assert high == pytest.approx([0.45 * PERIOD, 0.45 * PERIOD])


def test_a_fref_edge_outside_ckv_fails():
    rise = np.arange(4) * PERIOD
    with pytest.raises(LevelError):
        loop_levels.next_rise([0.1e-12 - 1e-9], rise, rise + 0.4 * PERIOD)
    with pytest.raises(LevelError):
        loop_levels.next_rise([1.6e-9], rise, rise + 0.4 * PERIOD)


# ----------------------------------------------------------------------------
#  Transfer
# ----------------------------------------------------------------------------

def closed_codes(moved=None, count=60):
    delay = np.linspace(0.0, PERIOD, count, endpoint=False) + 3.1e-12
    rise = np.array([loop_levels.code_times(ideal_code(d, moved=moved))[0] for d in delay])
    return delay, np.full(count, PERIOD), rise


def test_transfer_of_an_ideal_tdc():
    delay, period, rise = closed_codes()
    step, offset, residual = loop_levels.transfer(delay, period, rise, PERIOD / STEP)
    assert step == pytest.approx(STEP, rel=0.02)
    assert np.max(np.abs(residual)) <= 0.5 * STEP + 0.6e-12


def test_a_level_off_by_several_steps_shows_in_its_residual():
    delay, period, rise = closed_codes(moved={30: -20e-12})
    _, _, residual = loop_levels.transfer(delay, period, rise, PERIOD / STEP)
    worst = int(np.argmax(np.abs(residual)))
    assert np.max(np.abs(residual)) > STEP
    assert rise[worst] in (30, 31)


def test_transfer_needs_matching_inputs():
    with pytest.raises(LevelError):
        loop_levels.transfer([1e-12, 2e-12, 3e-12], [PERIOD] * 3, [1, 2, 3], 60)
    with pytest.raises(LevelError):
        loop_levels.transfer([1e-12] * 5, [PERIOD] * 5, [1, 2, 3, 4], 60)


# ----------------------------------------------------------------------------
#  The logic's fraction
# ----------------------------------------------------------------------------

def test_logic_fraction_from_phv():
    # phv = count - eps: 5 - 0.25 periods, in 2^-16 units
    assert loop_levels.logic_fraction([int(4.75 * 65536)]) == pytest.approx([0.25])


def test_aligned_fraction_finds_the_row_shift():
    rise = np.array([10, 25, 40, 55, 12, 30])
    levels = 62.5
    eps = np.zeros(20)
    rows = np.arange(6) + 8
    eps[rows + 2] = (rise - 0.5) / levels
    eps[rows - 4] = np.linspace(0.9, 0.1, 6)      # the fractions of other cycles
    shift, found = loop_levels.aligned_fraction(eps, rows, rise)
    assert shift == 2
    assert found == pytest.approx(np.full(6, levels))


# ----------------------------------------------------------------------------
#  Word departure
# ----------------------------------------------------------------------------

def test_word_departure_at_a_lag():
    wave = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    word = np.full(8, np.nan)
    word[3:8] = wave[0:5] + np.array([0.0, 0.01, 0.0, -0.02, 0.0])
    departure = loop_levels.word_departure(word, wave, 3)
    assert departure[:5] == pytest.approx([0.0, 0.01, 0.0, -0.02, 0.0])
    assert np.isnan(departure[5])
    with pytest.raises(LevelError):
        loop_levels.word_departure(np.full(8, np.nan), wave, 3)


def test_a_run_without_levels_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("time v(fref)\n0 0\n1e-9 1.8\n")
    (tmp_path / "cosim.log").write_text("time_ps gear phase_error check_fail held restart phv\n1 3 0 0 0 0 0\n2 3 0 0 0 0 0\n")
    with pytest.raises(LevelError):
        loop_levels.analyse(tmp_path, "loop", "xtop.", 10, 1.8)


# ----------------------------------------------------------------------------
#  Thresholds of the TDC bench
# ----------------------------------------------------------------------------

def test_delays_inside_their_levels_keep_within_half_a_step():
    threshold = 20e-12 + STEP * np.arange(60)
    threshold[31] += 5e-12
    delay = np.array([100e-12, 200e-12, 262e-12, 265e-12, 300e-12]) + 30e-12
    rise = np.searchsorted(threshold, delay - 30e-12)
    place, half = loop_levels.against_thresholds(delay, np.full(5, PERIOD), rise, threshold)
    assert np.all(np.abs(place) <= half + 0.5e-12)
    assert half[rise == 31] == pytest.approx([6.5e-12, 6.5e-12])


def test_a_delay_outside_its_levels_stands_out():
    threshold = 20e-12 + STEP * np.arange(60)
    delay = 20e-12 + STEP * (np.array([10, 22, 35, 47]) + 0.5)
    rise = np.searchsorted(threshold, delay)
    rise[2] += 2                                   # read two levels late
    place, half = loop_levels.against_thresholds(delay, np.full(4, PERIOD), rise, threshold)
    # the common offset shares the 16 ps misfit less one level's width between both sides
    excess = np.abs(place) - half
    assert np.max(excess) == pytest.approx(0.5 * STEP)
    assert place[2] < 0 < np.min(np.delete(place, 2))


def test_thresholds_must_cover_the_codes():
    threshold = 20e-12 + STEP * np.arange(10)
    with pytest.raises(LevelError):
        loop_levels.against_thresholds([50e-12] * 4, [PERIOD] * 4, [12, 3, 4, 5], threshold)
    threshold[3] = np.nan
    with pytest.raises(LevelError):
        loop_levels.against_thresholds([50e-12] * 4, [PERIOD] * 4, [3, 4, 5, 6], threshold)
