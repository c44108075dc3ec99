# ============================================================================
#  test_dco.py            Tests of the oscillator bench figures
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402
from measure import MeasureError  # noqa: E402

F_TOP = 2.2e9
PVT_HZ = 10e6
ACQ_HZ = 1e6
TRK_HZ = 0.2e6
HOLD_S = 8e-9
SAMPLE_S = 5e-12

HIGH, LOW = (0, 0), (63, 16)
SCHEDULE = ([(p, *HIGH) for p in (0, 1, 2, 3, 4, 7, 8, 15, 16, 30, 31)]
            + [(p, *LOW) for p in (0, 1, 3, 7, 15, 30, 31)]
            + [(16, a, 0) for a in (1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 62, 63)]
            + [(16, a, 16) for a in (0, 1, 3, 7, 15, 31, 62)])


def linear(code):
    pvt, acq, trk = code
    return F_TOP - pvt * PVT_HZ - acq * ACQ_HZ - trk * TRK_HZ


def waveform(frequency=linear, schedule=SCHEDULE, settling_hz=3e6):
    """A tank waveform holding each code in turn, off by settling_hz in the first half of each hold."""
    per_code = int(round(HOLD_S / SAMPLE_S))
    time = np.arange(per_code * len(schedule)) * SAMPLE_S
    hertz = np.empty_like(time)
    columns = {name: np.empty_like(time) for name in ("pvt", "acq", "trk")}
    for index, code in enumerate(schedule):
        span = slice(index * per_code, (index + 1) * per_code)
        hertz[span] = frequency(code)
        hertz[index * per_code:index * per_code + per_code // 2] += settling_hz
        for name, value in zip(("pvt", "acq", "trk"), code):
            columns[name][span] = value
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(hertz[:-1]) * SAMPLE_S))
    return {"time": time, "v(outp)": 1.8 + 0.4 * np.sin(phase), "v(outn)": 1.8 - 0.4 * np.sin(phase), **columns}


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

def test_linear_banks():
    result = dco.figures(waveform())
    assert result["f_high_ghz"] == pytest.approx(2.2, rel=1e-5)
    assert result["f_low_ghz"] == pytest.approx((F_TOP - 31 * PVT_HZ - 63 * ACQ_HZ - 16 * TRK_HZ) / 1e9, rel=1e-5)
    assert result["pvt_overlap_pct"] == pytest.approx((63 * ACQ_HZ + 16 * TRK_HZ - PVT_HZ) / PVT_HZ * 100, rel=1e-3)
    assert result["acq_overlap_pct"] == pytest.approx((16 * TRK_HZ - ACQ_HZ) / ACQ_HZ * 100, rel=1e-3)
    assert result["acq_step_max_trk"] == pytest.approx(5.0, rel=1e-3)
    assert result["acq_step_min_trk"] == pytest.approx(5.0, rel=1e-3)
    assert result["trk_step_khz"] == pytest.approx(200, rel=1e-3)
    assert result["acq_step_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert result["pvt_step_mhz"] == pytest.approx(10.0, rel=1e-4)


def test_transition_codes_are_ignored():
    schedule = list(SCHEDULE)
    schedule.insert(3, (5, 5, 5))
    per_code = int(round(HOLD_S / SAMPLE_S))
    wave = waveform(schedule=schedule)
    short = slice(3 * per_code, 3 * per_code + per_code // 4)
    keep = np.ones(wave["time"].size, bool)
    keep[3 * per_code + per_code // 4:4 * per_code] = False
    for name in ("pvt", "acq", "trk"):
        wave[name][short] = 5
    wave = {name: values[keep] for name, values in wave.items()}
    assert dco.figures(wave)["pvt_step_mhz"] == pytest.approx(10.0, rel=1e-4)


# ----------------------------------------------------------------------------
#  Worst pair, in either order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("carry", [1, 31])
def test_largest_acquisition_carry(carry):
    def frequency(code):
        pvt, acq, trk = code
        return linear(code) - (0.4 * ACQ_HZ if pvt == 16 and acq > carry else 0)
    result = dco.figures(waveform(frequency))
    assert result["acq_step_max_trk"] == pytest.approx(7.0, rel=1e-3)
    assert result["acq_step_min_trk"] == pytest.approx(5.0, rel=1e-3)
    assert result["acq_overlap_pct"] == pytest.approx((16 * TRK_HZ - 1.4 * ACQ_HZ) / (1.4 * ACQ_HZ) * 100, rel=1e-3)


@pytest.mark.parametrize("carry", [3, 62])
def test_smallest_acquisition_step(carry):
    def frequency(code):
        pvt, acq, trk = code
        return linear(code) + (0.4 * ACQ_HZ if pvt == 16 and acq > carry else 0)
    result = dco.figures(waveform(frequency))
    assert result["acq_step_min_trk"] == pytest.approx(3.0, rel=1e-3)
    assert result["acq_step_max_trk"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("carry", [0, 30])
def test_worst_pvt_pair(carry):
    def frequency(code):
        return linear(code) - (20 * PVT_HZ if code[0] > carry else 0)
    result = dco.figures(waveform(frequency))
    worst = (63 * ACQ_HZ + 16 * TRK_HZ - 21 * PVT_HZ) / (21 * PVT_HZ) * 100
    assert result["pvt_overlap_pct"] == pytest.approx(worst, rel=1e-3)


# ----------------------------------------------------------------------------
#  Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_code():
    with pytest.raises(MeasureError, match="never held"):
        dco.figures(waveform(schedule=[code for code in SCHEDULE if code != (16, 32, 0)]))


def test_code_held_twice():
    with pytest.raises(MeasureError, match="twice"):
        dco.figures(waveform(schedule=SCHEDULE + [(0, 0, 0)]))


def test_bank_that_raises_the_frequency():
    def frequency(code):
        return linear(code) + (2 * ACQ_HZ if code == (16, 8, 0) else 0)
    with pytest.raises(MeasureError, match="does not fall"):
        dco.figures(waveform(frequency))


def test_garbled_code_column():
    wave = waveform()
    wave["acq"][100] = 2.5
    with pytest.raises(MeasureError, match="whole numbers"):
        dco.figures(wave)


def test_missing_column():
    wave = waveform()
    del wave["trk"]
    with pytest.raises(MeasureError, match="no column"):
        dco.figures(wave)


def test_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such waveform file"):
        dco.main()


def test_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "wave.txt").write_text("time v(outp) v(outn) pvt acq trk\n0 1.8 1.8 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        dco.main()
