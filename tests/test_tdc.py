# ============================================================================
#  test_tdc.py            Tests of the TDC ramp measurement
# ============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import tdc  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VDD        = 1.8
PERIOD     = 500e-12
CKV_START  = 3.0e-9
CKV_EDGE   = 50e-12
FREF_START = 0.5e-9
FREF_EDGE  = 100e-12
GRID       = 5e-12


# ----------------------------------------------------------------------------
#  A synthetic ramp with known thresholds
# ----------------------------------------------------------------------------

def pulse(time, start, period, edge, width, high_first=False):
    """A trapezoidal pulse train like ngspice's, 50% crossing at start + edge/2."""
    local = np.mod(time - start, period)
    shape = np.clip(local / edge, 0, 1) * (local < edge + width) \
        + np.clip(1 - (local - edge - width) / edge, 0, 1) * (local >= edge + width)
    shape = np.where(time < start, 0.0, shape)
    return VDD * (1 - shape if high_first else shape)


def ckv_seen(when, rise_delay, fall_delay, high=PERIOD / 2):
    """CKV as a level k sees it: each source edge moved earlier by that level's own delay for that edge.

    The source is high until CKV_START, falls at CKV_START + CKV_EDGE/2 and
    rises a low time later, so the level reads 1 where its last edge was a rise."""
    first_fall = CKV_START + CKV_EDGE / 2
    first_rise = first_fall + (PERIOD - high)
    last_rise = first_rise + PERIOD * np.floor((when + rise_delay - first_rise) / PERIOD)
    last_fall = first_fall + PERIOD * np.floor((when + fall_delay - first_fall) / PERIOD)
    value = (last_rise - rise_delay) > (last_fall - fall_delay)
    return np.where(when + fall_delay < first_fall, True, value)


def ramp(rise_ps, fall_ps=None, step_ps=1.0, latency_ps=None, drop=None, high=PERIOD / 2, glitch=None):
    """Wave columns of a ramp in which level k samples CKV rise_ps[k] (fall_ps[k] for the falling edge) after FREF."""
    fall_ps = rise_ps if fall_ps is None else fall_ps
    fref_period = PERIOD + step_ps * 1e-12
    count = math.ceil((tdc.SETTLE_S - FREF_START) / fref_period) + math.ceil(PERIOD / (step_ps * 1e-12)) + 2
    latency = np.full(tdc.LEVELS, 1.2e-9) if latency_ps is None else np.asarray(latency_ps) * 1e-12
    stop = FREF_START + count * fref_period + float(np.max(latency)) + fref_period
    time = np.arange(0, stop, GRID)
    wave = {"time": time,
            "v(fsrc)": pulse(time, FREF_START, fref_period, FREF_EDGE, 100e-12),
            "v(csrc)": pulse(time, CKV_START, PERIOD, CKV_EDGE, high - CKV_EDGE, high_first=True)}
    edges = FREF_START + FREF_EDGE / 2 + fref_period * np.arange(count)
    for k in range(tdc.LEVELS):
        values = ckv_seen(edges, rise_ps[k] * 1e-12, fall_ps[k] * 1e-12, high).astype(float)
        if glitch and glitch[0] == k:
            values[glitch[1]] = 1.0 - values[glitch[1]]
        index = np.searchsorted(edges + latency[k], time, side="right") - 1
        wave[f"v(q{k})"] = np.where(index >= 0, VDD * values[np.maximum(index, 0)], 0.0)
    if drop:
        del wave[drop]
    return wave


def uniform(step_ps, offset_ps=20.37):
    return offset_ps + step_ps * np.arange(tdc.LEVELS)


def write_wrdata(path, wave):
    names = list(wave)
    table = np.column_stack([wave[name] for name in names])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

def test_uniform_steps():
    result = tdc.analyse(ramp(uniform(7.0)))
    assert result["step_max_ps"] == pytest.approx(7.0, abs=1.0)
    assert result["step_min_ps"] == pytest.approx(7.0, abs=1.0)
    assert result["step_mean_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["span_ps"] == pytest.approx(609.0, abs=1.0)
    assert result["levels_in_period"] in (72, 73)
    assert result["bubbles"] == 0
    assert result["ramp_step_ps"] == pytest.approx(1.0, abs=0.01)
    assert result["period_ps"] == pytest.approx(500.0, abs=0.01)


def test_thresholds_resolved_to_one_ps():
    # steps of 8.4 and 9.6 ps alternate, which a 4 ps ramp would read as 8 and 12
    sample = 20.37 + np.cumsum(np.where(np.arange(tdc.LEVELS) % 2, 9.6, 8.4)) - 8.4
    result = tdc.analyse(ramp(sample))
    assert result["step_max_ps"] == pytest.approx(9.6, abs=1.0)
    assert result["step_min_ps"] == pytest.approx(8.4, abs=1.0)


def test_halved_and_doubled_step():
    result = tdc.analyse(ramp(uniform(3.5)))
    assert result["step_max_ps"] == pytest.approx(3.5, abs=1.0)
    assert result["span_ps"] == pytest.approx(304.5, abs=1.0)
    assert result["levels_in_period"] == tdc.LEVELS
    result = tdc.analyse(ramp(uniform(14.0)))
    assert result["step_max_ps"] == pytest.approx(14.0, abs=1.0)
    assert result["span_ps"] == pytest.approx(1218.0, abs=1.0)
    assert result["levels_in_period"] in (36, 37)


@pytest.mark.parametrize("wide", [3, 50])
def test_widest_step_found_wherever_it_is(wide):
    sample = uniform(7.0)
    sample[wide + 1:] += 6.0
    result = tdc.analyse(ramp(sample))
    assert result["step_max_ps"] == pytest.approx(13.0, abs=1.0)
    assert result["step_min_ps"] == pytest.approx(7.0, abs=1.0)


@pytest.mark.parametrize("wider", ["rise", "fall"])
def test_larger_of_rising_and_falling_steps(wider):
    wide = uniform(7.0)
    wide[31:] += 5.0
    narrow = uniform(7.0)
    rise, fall = (wide, narrow) if wider == "rise" else (narrow, wide)
    result = tdc.analyse(ramp(rise, fall))
    assert result["step_max_ps"] == pytest.approx(12.0, abs=1.0)
    assert result[f"step_max_{wider}_ps"] == pytest.approx(12.0, abs=1.0)
    other = "fall" if wider == "rise" else "rise"
    assert result[f"step_max_{other}_ps"] == pytest.approx(7.0, abs=1.0)
    assert result[f"span_{wider}_ps"] == pytest.approx(614.0, abs=1.0)
    assert result["span_ps"] == pytest.approx(609.0, abs=1.0)


def test_duty_cycle_moves_no_step():
    result = tdc.analyse(ramp(uniform(7.0), high=200e-12))
    assert result["step_max_ps"] == pytest.approx(7.0, abs=1.0)
    assert result["bubbles"] == 0


def test_step_beyond_one_period_is_left_out():
    sample = uniform(7.0)
    sample[80:] += 9.0
    result = tdc.analyse(ramp(sample))
    assert result["step_max_ps"] == pytest.approx(7.0, abs=1.0)
    assert result["step_max_all_ps"] == pytest.approx(16.0, abs=1.0)


def test_reversed_levels_are_bubbles():
    sample = uniform(7.0)
    sample[20], sample[21] = sample[21], sample[20]
    result = tdc.analyse(ramp(sample))
    assert result["bubbles"] == 2
    fall = uniform(7.0)
    result = tdc.analyse(ramp(sample, fall))
    assert result["bubbles"] == 1


def test_lone_wrong_decision_is_a_bubble():
    result = tdc.analyse(ramp(uniform(7.0), glitch=(40, 300)))
    assert result["bubbles"] == 2
    assert result["step_max_ps"] == pytest.approx(7.0, abs=1.0)


def test_latency_per_level():
    latency = 900.0 + 10.0 * np.arange(tdc.LEVELS)
    result = tdc.analyse(ramp(uniform(7.0), latency_ps=latency))
    assert result["latency_ns"] == pytest.approx(1.77, abs=0.02)
    assert result["step_max_ps"] == pytest.approx(7.0, abs=1.0)


# ----------------------------------------------------------------------------
#  Runs that must fail
# ----------------------------------------------------------------------------

def test_clean_run_passes(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "ramp.txt", ramp(uniform(7.0)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tdc.main()
    assert "bubbles = 0" in capsys.readouterr().out


def test_bubbles_fail_the_run(tmp_path, monkeypatch, capsys):
    sample = uniform(7.0)
    sample[20], sample[21] = sample[21], sample[20]
    write_wrdata(tmp_path / "ramp.txt", ramp(sample))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="2 bubbles"):
        tdc.main()
    assert "step_max_ps" in capsys.readouterr().out


def test_coarse_ramp_fails():
    with pytest.raises(MeasureError, match="gap"):
        tdc.analyse(ramp(uniform(7.0), step_ps=2.0))


def test_missing_level_column_fails():
    with pytest.raises(MeasureError, match="q30"):
        tdc.analyse(ramp(uniform(7.0), drop="v(q30)"))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        tdc.main()


@pytest.mark.parametrize("case", ["tdc_garbled.txt", "tdc_truncated.txt"])
def test_damaged_file_fails(tmp_path, monkeypatch, case):
    (tmp_path / "ramp.txt").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        tdc.main()


def test_stuck_level_fails():
    wave = ramp(uniform(7.0))
    wave["v(q12)"] = np.where(wave["time"] > 2e-9, VDD, 0.0)
    with pytest.raises(MeasureError, match="q12"):
        tdc.analyse(wave)


def test_level_that_never_converts_fails():
    wave = ramp(uniform(7.0))
    wave["v(q5)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError, match="q5"):
        tdc.analyse(wave)


def test_short_ramp_fails():
    wave = ramp(uniform(7.0))
    cut = wave["time"] < 200e-9
    with pytest.raises(MeasureError):
        tdc.analyse({name: values[cut] for name, values in wave.items()})


def test_irregular_ckv_fails():
    wave = ramp(uniform(7.0))
    late = wave["time"] > 50e-9
    wave["v(csrc)"] = np.where(late, np.roll(wave["v(csrc)"], 9), wave["v(csrc)"])
    with pytest.raises(MeasureError, match="periodic"):
        tdc.analyse(wave)


def test_levels_held_from_start_up_fail():
    # levels that rise within the first 40 ramp conversions read high from the start instead
    sample = uniform(7.0)
    wave = ramp(sample)
    fref_period = PERIOD + 1e-12
    first = math.ceil((tdc.SETTLE_S - FREF_START) / fref_period)
    edges = FREF_START + FREF_EDGE / 2 + fref_period * np.array([first, first + 39])
    stop = edges[1] + 1.2e-9
    held = 0
    for k in range(tdc.LEVELS):
        before, after = ckv_seen(edges, sample[k] * 1e-12, sample[k] * 1e-12)
        if not before and after:
            wave[f"v(q{k})"] = np.where((wave["time"] > 2e-9) & (wave["time"] < stop), VDD, wave[f"v(q{k})"])
            held += 1
    assert held >= 3
    with pytest.raises(MeasureError, match="settled"):
        tdc.analyse(wave)
