# ============================================================================
#  test_retimer.py        Strobe counts, delays and latch margins
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import retimer  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 1e-12
PERIOD = 500e-12
FIRST_EDGE = 100e-12
CLOCK_DELAY = 20e-12
SR_DELAY = 100e-12
YF_DELAY = 60e-12
STROBE_DELAY = 130e-12
FREF = [2e-9 + index * (8.25 * PERIOD) for index in range(6)]
TIME = np.arange(0, 52e-9, STEP)


def level(high):
    return VDD * np.asarray(high, float)


def pulses(starts, width):
    high = np.zeros(TIME.size, bool)
    for start in starts:
        high |= (TIME >= start) & (TIME < start + width)
    return high


def waves(extra_ckr=None, sr_delay=SR_DELAY):
    rises = FIRST_EDGE + PERIOD * np.arange(int(TIME[-1] / PERIOD) + 2)
    falls = rises + PERIOD / 2
    ckv = ((TIME - FIRST_EDGE) % PERIOD) < PERIOD / 2
    columns = {
        "time": TIME,
        "v(ckv)": level(ckv),
        "ckvb": level(~np.roll(ckv, round(CLOCK_DELAY / STEP))),
        "ckvd": level(np.roll(ckv, round(2 * CLOCK_DELAY / STEP))),
        "v(fref)": level(pulses(FREF, 4 * PERIOD)),
        "supply": np.full(TIME.size, VDD),
    }

    # sr after the sampling rising edge, yf a period after the sampling falling edge
    sr = [rises[rises > fref][0] + sr_delay for fref in FREF]
    yf = [falls[falls > fref][0] + PERIOD / 2 + YF_DELAY for fref in FREF]
    columns["sr"] = level(pulses(sr, 4 * PERIOD))
    columns["yf"] = level(pulses(yf, 4 * PERIOD))
    cap_rise = [falls[falls > edge][0] + STROBE_DELAY for edge in sr]
    cap_fall = [falls[falls > edge][0] + STROBE_DELAY for edge in yf]
    columns["v(cap_rise)"] = level(pulses(cap_rise, 3 * PERIOD))
    columns["v(cap_fall)"] = level(pulses(cap_fall, 3 * PERIOD))
    ckr = list(cap_rise) + ([extra_ckr] if extra_ckr else [])
    columns["v(ckr)"] = level(pulses(ckr, 100e-12 if extra_ckr else 3 * PERIOD))
    return columns


def test_clean_run():
    result = retimer.figures(waves())
    assert result["strobe_errors"] == 0
    assert result["f_ckv_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert result["cap_rise_delay_ps"] == pytest.approx(130, abs=2)
    assert result["cap_fall_delay_ps"] == pytest.approx(130, abs=2)


def test_latch_margins():
    result = retimer.figures(waves())
    # ckvb moves 20 ps after CKV: yf rises 40 ps after ckvb falls and 210 ps
    # before it rises again, sr 80 and 170 ps
    assert result["hold_margin_ps"] == pytest.approx(40, abs=2)
    assert result["setup_margin_ps"] == pytest.approx(170, abs=2)


def test_late_slave_eats_the_setup_margin():
    result = retimer.figures(waves(sr_delay=230e-12))
    assert result["setup_margin_ps"] == pytest.approx(40, abs=2)


def test_a_doubled_ckr_edge_is_counted():
    assert retimer.figures(waves(extra_ckr=10e-9))["strobe_errors"] == 1


def test_latch_margins_order():
    setup, hold = retimer.latch_margins(1.1e-9, np.array([0.5e-9, 1.5e-9]), np.array([1.0e-9, 2.0e-9]))
    assert setup == pytest.approx(0.4e-9)
    assert hold == pytest.approx(0.1e-9)
    with pytest.raises(MeasureError):
        retimer.latch_margins(0.4e-9, np.array([0.5e-9]), np.array([1.0e-9]))


def test_missing_column_fails():
    columns = waves()
    del columns["yf"]
    with pytest.raises(MeasureError):
        retimer.figures(columns)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        retimer.main(["top"])
