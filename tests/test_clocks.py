# ============================================================================
#  test_clocks.py         Clock edges, cycle counts, duty and words
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from clocks import (cycle_counts, duties, edges, logic_edges, word_at, worst_count,  # noqa: E402
                    worst_duty, worst_from_half)
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 1e-12
INDEX = np.arange(20000)
TIME = INDEX * STEP


def square(period, high, delay=0.0):
    """A clock on the 1 ps grid, high for the first part of each period after delay."""
    period, high, delay = (round(x / STEP) for x in (period, high, delay))
    return VDD * (((INDEX - delay) % period) < high)


def span(start, stop):
    return (INDEX >= round(start / STEP)) & (INDEX < round(stop / STEP))


# ----------------------------------------------------------------------------
#  Edges
# ----------------------------------------------------------------------------


def test_edges_of_a_known_clock():
    rises, falls = logic_edges(TIME, square(1e-9, 0.3e-9, 0.1e-9), VDD)
    assert rises[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert falls[0] == pytest.approx(0.4e-9, abs=2e-12)
    assert np.allclose(np.diff(rises), 1e-9, atol=2e-12)
    count = min(rises.size, falls.size)
    assert np.allclose(falls[:count] - rises[:count], 0.3e-9, atol=2e-12)


def test_ringing_about_the_middle_gives_one_edge():
    value = square(4e-9, 2e-9, 1e-9)
    ring = span(1.0e-9, 1.05e-9)
    value[ring] = 0.8 + 0.2 * np.sin(2 * np.pi * TIME[ring] / 10e-12)
    rises, falls = logic_edges(TIME, value, VDD)
    assert rises.size == 5
    assert falls.size == 5


def test_runt_between_thresholds_gives_no_edge():
    value = square(4e-9, 2e-9, 1e-9)
    value[span(3.5e-9, 3.6e-9)] = 0.6 * VDD
    rises, _ = logic_edges(TIME, value, VDD)
    assert rises.size == 5


def test_differential_edges_follow_the_difference():
    value = 0.7 * np.sin(2 * np.pi * 2e9 * TIME)
    rises, falls = edges(TIME, value, -0.1, 0.1)
    assert np.allclose(np.diff(rises), 0.5e-9, atol=1e-12)
    assert falls[0] == pytest.approx(0.25e-9, abs=1e-12)
    rises_inverted, _ = edges(TIME, -value, -0.1, 0.1)
    assert rises_inverted[0] == pytest.approx(0.25e-9, abs=1e-12)


def test_thresholds_out_of_order_fail():
    with pytest.raises(MeasureError):
        edges(TIME, square(1e-9, 0.5e-9), 1.2, 0.6)


def test_value_that_is_not_finite_fails():
    value = square(1e-9, 0.5e-9)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        logic_edges(TIME, value, VDD)


# ----------------------------------------------------------------------------
#  Cycles
# ----------------------------------------------------------------------------


def test_divide_by_two_counts_two_edges_a_cycle():
    input_rises, _ = logic_edges(TIME, square(0.5e-9, 0.25e-9), VDD)
    output_rises, _ = logic_edges(TIME, square(1e-9, 0.5e-9, 0.6e-9), VDD)
    counts = cycle_counts(input_rises, output_rises)
    assert np.all(counts == 2)
    assert worst_count(counts, 2) == 2


def test_a_swallowed_edge_shows_as_three():
    input_rises, _ = logic_edges(TIME, square(0.5e-9, 0.25e-9), VDD)
    output_rises, _ = logic_edges(TIME, square(1e-9, 0.5e-9, 0.6e-9), VDD)
    counts = cycle_counts(input_rises, np.delete(output_rises, 6))
    assert worst_count(counts, 2) == 4


def test_worst_count_in_both_orders():
    assert worst_count([2, 2, 1, 2, 3], 2) == 1
    assert worst_count([2, 3, 2, 1, 2], 2) == 1
    assert worst_count([2, 4, 1], 2) == 4
    assert worst_count([1, 4, 2], 2) == 4
    assert worst_count([32, 32, 31], 32) == 31


def test_too_few_output_edges_fail():
    with pytest.raises(MeasureError):
        cycle_counts([1e-9, 2e-9, 3e-9], [1.5e-9])
    with pytest.raises(MeasureError):
        worst_count([], 2)


def test_output_edges_before_the_first_input_edge_are_left_out():
    counts = cycle_counts([2e-9, 3e-9, 4e-9, 5e-9], [1e-9, 2.5e-9, 3.5e-9, 5.5e-9])
    assert list(counts) == [1, 2]
    with pytest.raises(MeasureError):
        cycle_counts([2e-9, 3e-9], [1e-9, 2.5e-9])
    with pytest.raises(MeasureError):
        cycle_counts([], [1e-9, 2.5e-9, 3.5e-9])


def test_duty_of_an_unequal_clock():
    rises, falls = logic_edges(TIME, square(1e-9, 0.45e-9, 0.2e-9), VDD)
    assert np.allclose(duties(rises, falls), 45.0, atol=0.3)
    rises, falls = logic_edges(TIME, VDD - square(1e-9, 0.45e-9, 0.2e-9), VDD)
    assert np.allclose(duties(rises, falls), 55.0, atol=0.3)


def test_worst_duty_finds_one_short_cycle():
    value = square(1e-9, 0.5e-9)
    value[span(5.4e-9, 5.5e-9)] = 0.0
    rises, falls = logic_edges(TIME, value, VDD)
    assert worst_duty(rises, falls) == pytest.approx(40.0, abs=0.3)


def test_worst_from_half_in_both_orders():
    assert worst_from_half([48.0, 56.0, 45.0]) == 56.0
    assert worst_from_half([45.0, 56.0, 48.0]) == 56.0
    assert worst_from_half([54.0, 46.0]) == 46.0
    assert worst_from_half([46.0, 54.0]) == 46.0


def test_cycle_with_two_falls_fails():
    with pytest.raises(MeasureError):
        duties([0.0, 1e-9], [0.3e-9, 0.6e-9])


# ----------------------------------------------------------------------------
#  Words
# ----------------------------------------------------------------------------


def test_word_reads_bits_in_weight_order():
    high, low = np.full(TIME.size, VDD), np.zeros(TIME.size)
    assert word_at(TIME, [high, low, high], VDD, 1e-9) == 5
    assert word_at(TIME, [low, high, high], VDD, 1e-9) == 6


def test_word_with_a_bit_in_transit_fails():
    middle = np.full(TIME.size, 0.5 * VDD)
    with pytest.raises(MeasureError):
        word_at(TIME, [middle], VDD, 1e-9)
