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

VDD = 1.8
PERIOD = 500e-12
HIGH_UNTIL = 3.0e-9


# ----------------------------------------------------------------------------
#  A synthetic ramp with known sampling instants
# ----------------------------------------------------------------------------

def pulse(time, start, period, rise, width, high_first=False):
    """A trapezoidal pulse train like ngspice's, for crossings at exact places."""
    local = np.mod(time - start, period)
    shape = np.clip(local / rise, 0, 1) * (local < rise + width) + np.clip(1 - (local - rise - width) / rise, 0, 1) * (local >= rise + width)
    shape = np.where(time < start, 0.0, shape)
    return VDD * (1 - shape if high_first else shape)


def ckv_level(when, high=PERIOD / 2):
    """CKV is high until HIGH_UNTIL, then low for the first part of each period."""
    return (when < HIGH_UNTIL) | (np.mod(when - HIGH_UNTIL, PERIOD) >= PERIOD - high)


def ramp(sample_ps, step_ps=2.0, latency_ps=None, drop=None, thirds=False, high_ps=None):
    """Wave columns of a ramp where level k samples CKV at sample_ps[k] after FREF.

    With thirds, FREF runs at two thirds of a CKV period, so three interleaved
    ramps cover the period. high_ps gives each level its own CKV high time,
    which moves one edge's threshold and leaves the other's."""
    fref_period = (2 * PERIOD + step_ps * 1e-12) / 3 if thirds else PERIOD + step_ps * 1e-12
    count = tdc.SETTLE + math.ceil(PERIOD / (step_ps * 1e-12)) + 2
    time = np.arange(0, 0.5e-9 + count * fref_period + 3e-9, 5e-12)
    wave = {"time": time,
            "v(fsrc)": pulse(time, 0.5e-9, fref_period, 100e-12, 100e-12),
            "v(csrc)": pulse(time, HIGH_UNTIL, PERIOD, 50e-12, 200e-12, high_first=True)}
    edges = 0.5e-9 + 50e-12 + fref_period * np.arange(count)
    latency = np.full(tdc.LEVELS, 1.2e-9) if latency_ps is None else np.asarray(latency_ps) * 1e-12
    for k in range(tdc.LEVELS):
        high = PERIOD / 2 if high_ps is None else high_ps[k] * 1e-12
        values = ckv_level(edges + sample_ps[k] * 1e-12, high).astype(float)
        values[0] = 1.0
        index = np.searchsorted(edges + latency[k], time, side="right") - 1
        wave[f"v(q{k})"] = np.where(index >= 0, VDD * values[np.maximum(index, 0)], 0.0)
    if drop:
        del wave[drop]
    return wave


def uniform(step_ps, offset_ps=60.37):
    return offset_ps + step_ps * np.arange(tdc.LEVELS)


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

def test_uniform_steps():
    result = tdc.analyse(ramp(uniform(10.0)))
    assert result["step_max_ps"] == pytest.approx(10.0, abs=2.0)
    assert result["step_mean_ps"] == pytest.approx(10.0, abs=0.1)
    assert result["span_ps"] == pytest.approx(870.0, abs=2.0)
    assert result["levels_in_period"] in (50, 51)
    assert result["bubbles"] == 0 and result["missing_levels"] == 0
    assert result["ramp_step_ps"] == pytest.approx(2.0, abs=0.01)


def test_interleaved_ramp():
    result = tdc.analyse(ramp(uniform(10.0), thirds=True))
    assert result["step_max_ps"] == pytest.approx(10.0, abs=2.0)
    assert result["span_ps"] == pytest.approx(870.0, abs=2.0)
    assert result["ramp_step_ps"] == pytest.approx(2.0, abs=0.01)
    assert result["bubbles"] == 0


def test_doubled_step_is_seen():
    result = tdc.analyse(ramp(uniform(5.0)))
    assert result["step_max_ps"] == pytest.approx(5.0, abs=2.0)
    assert result["span_ps"] == pytest.approx(435.0, abs=2.0)
    result = tdc.analyse(ramp(uniform(6.5)))
    assert result["span_ps"] == pytest.approx(565.5, abs=2.0)


@pytest.mark.parametrize("wide", [3, 40])
def test_widest_step_found_wherever_it_is(wide):
    sample = uniform(8.0)
    sample[wide + 1:] += 8.0
    result = tdc.analyse(ramp(sample))
    assert result["step_max_ps"] == pytest.approx(16.0, abs=2.0)
    assert result["step_min_ps"] == pytest.approx(8.0, abs=2.0)


def test_larger_edge_sets_the_step():
    high = np.full(tdc.LEVELS, PERIOD / 2 * 1e12)
    high[31:] += 8.0
    result = tdc.analyse(ramp(uniform(8.0), high_ps=high))
    edges = sorted([result["step_max_rise_ps"], result["step_max_fall_ps"]])
    assert edges[0] == pytest.approx(8.0, abs=2.0)
    assert edges[1] == pytest.approx(16.0, abs=2.0)
    assert result["step_max_ps"] == pytest.approx(16.0, abs=2.0)


def test_step_beyond_one_period_is_left_out():
    sample = uniform(8.0)
    sample[81:] += 12.0
    result = tdc.analyse(ramp(sample))
    assert result["step_max_ps"] == pytest.approx(8.0, abs=2.0)
    assert result["step_max_all_ps"] == pytest.approx(20.0, abs=2.0)


def test_reversed_levels_are_bubbles():
    sample = uniform(8.0)
    sample[20], sample[21] = sample[21], sample[20]
    result = tdc.analyse(ramp(sample))
    assert result["bubbles"] >= 2


def test_latency_per_level():
    latency = 900.0 + 10.0 * np.arange(tdc.LEVELS)
    result = tdc.analyse(ramp(uniform(9.0), latency_ps=latency))
    assert result["latency_ns"] == pytest.approx(1.77, abs=0.02)
    assert result["step_max_ps"] == pytest.approx(9.0, abs=2.0)


# ----------------------------------------------------------------------------
#  Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_level_column_fails():
    with pytest.raises((MeasureError, KeyError)):
        tdc.analyse(ramp(uniform(9.0), drop="v(q30)"))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        tdc.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "ramp.txt").write_text("time v(fsrc) v(csrc)\n0 0 oops\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        tdc.main()


def test_stuck_level_fails():
    wave = ramp(uniform(9.0))
    wave["v(q12)"] = np.where(wave["time"] > 2e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        tdc.analyse(wave)


def test_level_that_never_converts_fails():
    wave = ramp(uniform(9.0))
    wave["v(q5)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        tdc.analyse(wave)


def test_short_ramp_fails():
    wave = ramp(uniform(9.0))
    cut = wave["time"] < 30e-9
    with pytest.raises(MeasureError):
        tdc.analyse({name: values[cut] for name, values in wave.items()})
