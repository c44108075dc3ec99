# ============================================================================
#  test_phase.py          Variable phase post script on synthetic captures
# ============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import phase  # noqa: E402
from measure import MeasureError  # noqa: E402

HIGH = 30          # CKV high time in TDC steps
LOW = 29           # CKV low time in TDC steps
ADVANCE = 4        # whole CKV periods from one FREF edge to the next
STEP = 0.01        # sweep step in CKV periods, 5 ps at 2 GHz


# ----------------------------------------------------------------------------
#  Synthetic captures
# ----------------------------------------------------------------------------

def code(phi, high=HIGH, low=LOW, invert=False):
    """TDC code for FREF at phi CKV periods, CKV rising edges at whole periods."""
    period = high + low
    first = (math.ceil(phi) - phi) * period      # next rising edge, in steps
    k = np.arange(phase.LEVELS)
    level = (np.mod(k - first, period) < high).astype(int)
    return 1 - level if invert else level


def counts(phi, rise_step=0.03, fall_step=0.45):
    """Captured words, each stepping where the retimer decides: the rising-edge capture rise_step and the
    falling-edge capture fall_step of a period after the TDC's zero. The defaults are the decisions against the
    TDC's zero at tt through the FREF replica (bench tdc_zero); a retimer deciding on the zero gives 0 and 0.5."""
    rise = math.ceil(phi + rise_step) % phase.MODULUS
    fall = (math.ceil(phi - (1 - fall_step)) + 1) % phase.MODULUS
    return rise, fall


def captures(start, positions=200, step=STEP, **options):
    phis = start + np.arange(positions) * (ADVANCE + step)
    codes = [code(phi, **options) for phi in phis]
    rise, fall = zip(*(counts(phi) for phi in phis))
    return phis, codes, list(rise), list(fall)


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

def test_sweep_is_monotonic_and_matches_the_phase():
    phis, codes, rise, fall = captures(10.013)
    phv, steps, period = phase.sweep(codes, rise, fall, ADVANCE)
    assert period == pytest.approx(HIGH + LOW)
    assert phase.reversals(steps) == 0
    error = (phv - phis + 32) % 64 - 32
    assert np.max(np.abs(error)) < 1.0 / period
    assert np.mean(steps) == pytest.approx(STEP * period, rel=0.1)


@pytest.mark.parametrize("rise_step, fall_step", [(0.0, 0.5), (0.2, 0.7), (-0.2, 0.3), (0.2, 0.3), (-0.2, 0.7)])
def test_captures_within_a_quarter_of_the_tdc_zero(rise_step, fall_step):
    phis, codes, _, _ = captures(10.013)
    rise, fall = zip(*(counts(phi, rise_step, fall_step) for phi in phis))
    _, steps, _ = phase.sweep(codes, list(rise), list(fall), ADVANCE)
    assert phase.reversals(steps) == 0


# the retimer without the replica at ss and tt, and captures stepping inside their own windows
@pytest.mark.parametrize("rise_step, fall_step", [(0.384, 0.78), (0.29, 0.69), (0.6, 0.5), (0.0, 0.9)])
def test_a_capture_stepping_inside_its_window(rise_step, fall_step):
    phis, codes, _, _ = captures(10.013)
    rise, fall = zip(*(counts(phi, rise_step, fall_step) for phi in phis))
    _, steps, _ = phase.sweep(codes, list(rise), list(fall), ADVANCE)
    assert phase.reversals(steps) > 0


def test_wrap_at_64():
    phis, codes, rise, fall = captures(62.5, positions=40)
    assert max(rise) == 63 and min(rise) < 10
    phv, steps, _ = phase.sweep(codes, rise, fall, ADVANCE)
    assert phase.reversals(steps) == 0


def test_fraction_and_count_choice():
    # FREF 0.1 period before a rising edge: the falling capture has one count more
    phi = 20.9
    rise, fall = counts(phi)
    eps = phase.fraction(code(phi), HIGH + LOW)
    assert eps == pytest.approx(0.1, abs=1.0 / (HIGH + LOW))
    assert fall == math.ceil(phi) + 1
    assert phase.variable_phase(eps, rise, fall) == pytest.approx(phi, abs=1.0 / (HIGH + LOW))
    # a factor of two in the period moves the phase by a fifth of a period
    assert phase.variable_phase(phase.fraction(code(phi), 2 * (HIGH + LOW)), rise, fall) \
        != pytest.approx(phi, abs=0.02)


def test_count_choice_at_the_quarters():
    # a rising-edge capture that decides 0.2 period early is one count short from three quarters on
    phi = 20.1
    rise, fall = counts(phi, -0.2, 0.45)
    assert (rise, fall) == (20, 21)
    assert phase.variable_phase(0.9, rise, fall) == pytest.approx(20.1)
    assert phase.variable_phase(0.74, 20, 21) == pytest.approx(19.26)
    assert phase.variable_phase(0.76, 20, 21) == pytest.approx(20.24)
    assert phase.variable_phase(0.24, 20, 21) == pytest.approx(19.76)
    assert phase.variable_phase(0.26, 20, 21) == pytest.approx(19.74)


def test_count_from_the_wrong_capture():
    phis, codes, rise, fall = captures(5.2)
    wrong = next(n for n, phi in enumerate(phis) if 0.8 < phi % 1 and 20 < n < 180)
    fall[wrong] -= 1            # the falling strobe came half a period early
    _, steps, _ = phase.sweep(codes, rise, fall, ADVANCE)
    assert phase.reversals(steps) == 2


def test_reversed_edge():
    phis, codes, rise, fall = captures(5.2, invert=True)
    _, steps, _ = phase.sweep(codes, rise, fall, ADVANCE)
    assert phase.reversals(steps) > 0


def test_jump_of_three_steps():
    phis, codes, rise, fall = captures(5.4)
    codes[100] = np.roll(codes[100], 3)
    _, steps, _ = phase.sweep(codes, rise, fall, ADVANCE)
    assert phase.reversals(steps) == 2


def test_bubble_is_filtered():
    phis, codes, rise, fall = captures(5.4)
    k = phase.first_rise(codes[50])
    codes[50][k + 2] = 0
    codes[51][k - 3] = 1
    _, steps, _ = phase.sweep(codes, rise, fall, ADVANCE)
    assert phase.reversals(steps) == 0


def test_reversals_found_in_either_order():
    assert phase.reversals([0.5, 0.5, -0.5, 0.5]) == 1
    assert phase.reversals([-0.5, 0.5, 0.5, 0.5]) == 1
    assert phase.reversals([0.5, 0.5, 0.5, 2.5]) == 1
    assert phase.reversals([2.5, 0.5, 0.5, 0.5]) == 1
    assert phase.reversals([0.0, 1.0, 2.0, 0.0]) == 0


def test_period_from_unequal_high_and_low_times():
    codes = [code(phi, high=34, low=25) for phi in np.linspace(3.0, 4.0, 21)]
    assert phase.period_steps(codes) == pytest.approx(59)
    codes = [code(phi, high=25, low=34) for phi in np.linspace(3.0, 4.0, 21)]
    assert phase.period_steps(codes) == pytest.approx(59)


# ----------------------------------------------------------------------------
#  Waveform reading
# ----------------------------------------------------------------------------

def synthetic_wave(positions, vdd=1.8, advance=ADVANCE, fref_high=None):
    """Waveform columns on a 50 ps grid: FREF, CKV and the levels held between FREF edges."""
    period = 500e-12
    fref_period = advance * period + STEP * period
    fref_high = fref_period / 2 if fref_high is None else fref_high
    grid = 50e-12
    first = 1.0e-9
    total = phase.SETTLE + positions + 1
    time = np.arange(0, first + total * fref_period + 1e-9, grid)
    wave = {"time": time}
    wave["v(ckv)"] = vdd * (np.mod(time, period) < period / 2)
    wave["v(fref)"] = vdd * (np.mod(time - first, fref_period) < fref_high) * (time >= first)
    index = np.floor((time - first) / fref_period).astype(int)
    columns = {f"v(q{k})": np.zeros_like(time) for k in range(phase.LEVELS)}
    columns.update({f"v({s}{k})": np.zeros_like(time) for s in "rf" for k in range(phase.COUNT_BITS)})
    for n in range(total):
        rows = index == n
        phi = 7.3 + n * (advance + STEP)
        levels = code(phi)
        rise, fall = counts(phi)
        for k in range(phase.LEVELS):
            columns[f"v(q{k})"][rows] = vdd * levels[k]
        for k in range(phase.COUNT_BITS):
            columns[f"v(r{k})"][rows] = vdd * ((rise >> k) & 1)
            columns[f"v(f{k})"][rows] = vdd * ((fall >> k) & 1)
    wave.update(columns)
    return wave


def test_analyse_synthetic_wave(monkeypatch):
    monkeypatch.setattr(phase, "POSITIONS", 110)
    result = phase.analyse(synthetic_wave(110))
    assert result["reversals"] == 0
    assert result["positions"] == 110
    assert result["capture_rise_ps"] == pytest.approx(0.03 * 500, abs=6)
    assert result["capture_fall_ps"] == pytest.approx(-0.05 * 500, abs=6)
    assert result["sweep_step_ps"] == pytest.approx(5.0, abs=1.0)   # FREF edges on a 50 ps grid
    assert result["tdc_period_steps"] == pytest.approx(HIGH + LOW)


def test_analyse_with_the_bench_timing(monkeypatch):
    monkeypatch.setattr(phase, "POSITIONS", 110)
    result = phase.analyse(synthetic_wave(110, advance=4, fref_high=0.7e-9))
    assert result["reversals"] == 0
    assert result["sweep_step_ps"] == pytest.approx(5.0, abs=1.0)
    assert result["tdc_period_steps"] == pytest.approx(HIGH + LOW)


def test_analyse_finds_a_swapped_count_bit(monkeypatch):
    monkeypatch.setattr(phase, "POSITIONS", 110)
    wave = synthetic_wave(110)
    wave["v(r1)"], wave["v(r2)"] = wave["v(r2)"], wave["v(r1)"]
    wave["v(f1)"], wave["v(f2)"] = wave["v(f2)"], wave["v(f1)"]
    codes, rise, fall, _, _ = phase.reads(wave)
    _, steps, _ = phase.sweep(codes, rise, fall, ADVANCE)
    assert phase.reversals(steps) > 0
    with pytest.raises(MeasureError):
        phase.analyse(wave)


# ----------------------------------------------------------------------------
#  Missing or garbled input
# ----------------------------------------------------------------------------

def test_code_without_rising_edge_fails():
    with pytest.raises(MeasureError):
        phase.first_rise(np.ones(phase.LEVELS, int))


def test_garbled_code_fails():
    with pytest.raises(MeasureError):
        phase.clean([0, 1, 2, 1, 0, 1])


def test_stopped_line_fails_at_its_position():
    phis, codes, rise, fall = captures(5.4, positions=20)
    frozen = np.zeros(phase.LEVELS, int)
    frozen[64:] = 1                  # a stopped line leaves one static edge
    codes[12:] = [frozen] * 8
    with pytest.raises(MeasureError, match="position 12:"):
        phase.sweep(codes, rise, fall, ADVANCE)


def test_fraction_outside_range_fails():
    with pytest.raises(MeasureError):
        phase.variable_phase(-0.1, 3, 4)


def test_missing_column_fails(monkeypatch):
    monkeypatch.setattr(phase, "POSITIONS", 110)
    wave = synthetic_wave(110)
    del wave["v(q40)"]
    with pytest.raises(MeasureError):
        phase.analyse(wave)


def test_too_few_positions_fail(monkeypatch):
    monkeypatch.setattr(phase, "POSITIONS", 30)
    with pytest.raises(MeasureError):
        phase.analyse(synthetic_wave(20))


def test_missing_wave_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        phase.main()


# ----------------------------------------------------------------------------
#  Capture steps against the TDC zero
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise_step, fall_step", [(0.04, 0.44), (-0.06, 0.58), (0.2, 0.3)])
def test_capture_steps_at_the_decisions(rise_step, fall_step):
    phis, codes, _, _ = captures(10.013)
    rise, fall = zip(*(counts(phi, rise_step, fall_step) for phi in phis))
    fractions = [phase.fraction(c, HIGH + LOW) for c in codes]
    found_rise = phase.capture_steps(fractions, rise, ADVANCE)
    found_fall = phase.capture_steps(fractions, fall, ADVANCE, 0.5)
    assert found_rise.size == 2 and found_fall.size == 2
    tolerance = STEP + 1.0 / (HIGH + LOW)
    assert np.all(np.abs(found_rise - rise_step) < tolerance)
    assert np.all(np.abs(found_fall - (fall_step - 0.5)) < tolerance)


def test_capture_steps_refuse_a_still_capture():
    phis, codes, rise, fall = captures(10.013)
    fractions = [phase.fraction(c, HIGH + LOW) for c in codes]
    with pytest.raises(MeasureError):
        phase.capture_steps(fractions, [(ADVANCE * n) % 64 for n in range(len(rise))], ADVANCE)


def test_farthest_keeps_the_sign_in_both_orders():
    assert phase.farthest([0.1, -0.3, 0.2]) == pytest.approx(-0.3)
    assert phase.farthest([-0.1, 0.3, -0.2]) == pytest.approx(0.3)
