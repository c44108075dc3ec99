# ============================================================================
#  test_counter.py        Counts, captures and strobe margins
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import counter  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 1e-12
PERIOD = 500e-12
FIRST_EDGE = 100e-12
SETTLE = 150e-12
RISE_STROBE = 100e-12
FALL_STROBE = 80e-12
FREF = [2e-9 + index * (8.25 * PERIOD) for index in range(6)]
TIME = np.arange(0, 48e-9, STEP)


def level(high):
    return VDD * np.asarray(high, float)


def ckv_rises():
    return FIRST_EDGE + PERIOD * np.arange(int(TIME[-1] / PERIOD) + 2)


def count_at(when):
    """CKV rising edges that have settled into the count by each time."""
    return np.searchsorted(ckv_rises() + SETTLE, when, side="right")


def strobe_times(kind):
    """Each strobe fires half a period after the CKV edge that samples FREF, plus its own delay."""
    rises = ckv_rises()
    times = []
    for fref in FREF:
        if kind == "rise":
            sample = rises[rises > fref][0]
            times.append(sample + PERIOD / 2 + RISE_STROBE)
        else:
            falls = rises + PERIOD / 2
            sample = falls[falls > fref][0]
            times.append(sample + PERIOD + FALL_STROBE)
    return np.array(times)


def pulses(starts, width):
    high = np.zeros(TIME.size, bool)
    for start in starts:
        high |= (TIME >= start) & (TIME < start + width)
    return high


def waves(captured_error=None, skip_count_at=None):
    words = count_at(TIME)
    if skip_count_at is not None:
        words = words + (TIME > skip_count_at)
    phase = (TIME - FIRST_EDGE) % PERIOD
    ckv = phase < PERIOD / 2
    columns = {
        "time": TIME,
        "v(ckv)": level(ckv),
        "ckvb": level(~np.roll(ckv, 20)),
        "ckvd": level(np.roll(ckv, 40)),
        "v(fref)": level(pulses(FREF, 4 * PERIOD)),
        "supply": np.full(TIME.size, VDD),
        "v(ckv32)": level((words >> 4) & 1),
    }
    for index in range(counter.WORD_BITS):
        columns[f"bit{index}"] = level((words >> index) & 1)
    for kind in ("rise", "fall"):
        strobes = strobe_times(kind)
        columns[f"v(cap_{kind})"] = level(pulses(strobes, 2 * PERIOD))
        held = np.zeros(TIME.size, int)
        for number, strobe in enumerate(strobes):
            value = count_at(strobe)
            if captured_error == (kind, number):
                value ^= 4
            held[TIME > strobe + 100e-12] = value
        for index in range(counter.WORD_BITS):
            columns[f"v({kind[0]}{index})"] = level((held >> index) & 1)
    return columns


def test_clean_run():
    result = counter.figures(waves())
    assert result["count_errors"] == 0
    assert result["ckv32_ratio"] == 32
    assert result["captures"] == 5
    assert result["f_ckv_ghz"] == pytest.approx(2.0, rel=1e-3)


def test_margins_of_both_strobes():
    result = counter.figures(waves())
    # cap_fall lands 180 ps after the count settles and 320 ps before it moves,
    # cap_rise 200 ps after and 300 ps before
    assert result["setup_margin_ps"] == pytest.approx(180, abs=2)
    assert result["hold_margin_ps"] == pytest.approx(300, abs=2)


def test_a_wrong_capture_is_counted():
    clean = counter.figures(waves())
    assert clean["count_errors"] == 0
    errors = 0
    for kind in ("rise", "fall"):
        for number in range(5):
            errors += counter.figures(waves(captured_error=(kind, number)))["count_errors"]
    # each FREF edge is checked on one capture only
    assert errors == 5


def test_a_skipped_count_is_counted():
    assert counter.figures(waves(skip_count_at=20.3e-9))["count_errors"] >= 1


def test_used_pipeline_in_both_orders():
    rises, falls = np.array([1e-9, 2e-9]), np.array([1.5e-9, 2.5e-9])
    assert counter.used_pipeline(1.45e-9, rises, falls)[0] == "rise"
    assert counter.used_pipeline(1.05e-9, rises, falls)[0] == "fall"
    assert counter.used_pipeline(1.45e-9, falls, rises)[0] == "fall"


def test_missing_column_fails():
    columns = waves()
    del columns["bit3"]
    with pytest.raises(MeasureError):
        counter.figures(columns)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        counter.main(["top"])
