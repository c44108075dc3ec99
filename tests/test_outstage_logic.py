# ============================================================================
#  test_outstage_logic.py Tests of the co-simulated output-stage measurement
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import outstage_logic  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
EDGE = 20e-12
TIME = np.arange(0.0, 200e-9, 2e-12)
WRITE = 130e-9


def steps(changes, start=0.0):
    """A level that takes each (time, level) in turn, with EDGE-long ramps."""
    points, level = [(0.0, start)], start
    for moment, value in changes:
        points += [(moment, level), (moment + EDGE, value)]
        level = value
    times, values = zip(*points)
    return np.interp(TIME, times, values) * VDD


def clock(period=1e-9, high=0.5e-9, start=20e-9, stop=200e-9):
    """clk_core running from start, as (time, level) changes."""
    changes = []
    for rise in np.arange(start, stop - period, period):
        changes += [(rise, 1.0), (rise + high, 0.0)]
    return changes


def waves(gears=None, missing=None, enable=None, core=None):
    """A run: the gate opens at 50 ns, FREF stops from 105 to 145 ns, the FCW write at 130 ns."""
    gears = gears if gears is not None else [(10e-9, 1), (20e-9, 2), (30e-9, 3), (140e-9, 1), (160e-9, 2),
                                             (180e-9, 3)]
    missing = missing if missing is not None else [(110e-9, 1.0), (155e-9, 0.0)]
    enable = enable if enable is not None else [(50e-9, 1.0)]
    fref = []
    for rise in np.arange(5e-9, 200e-9, 10e-9):
        if not 100e-9 < rise < 150e-9:
            fref += [(rise, 1.0), (rise + 5e-9, 0.0)]
    return {
        "time": TIME,
        "v(fref)": steps(fref),
        "v(en)": steps(enable),
        "v(gear1)": steps([(moment, float(value >> 1)) for moment, value in gears]),
        "v(gear0)": steps([(moment, float(value & 1)) for moment, value in gears]),
        "v(missing)": steps(missing),
        "v(clk_core)": steps(core if core is not None else clock(start=52e-9)),
    }


# ----------------------------------------------------------------------------
#  Events
# ----------------------------------------------------------------------------

def test_whole_plan():
    result = outstage_logic.figures(waves(), VDD, WRITE)
    assert result["opened_s"] == pytest.approx(50e-9, abs=0.1e-9)
    assert result["gear_changes"] == 3
    assert result["losses"] == 1
    assert result["returns"] == 1
    assert result["events"] == 5
    assert result["gate_closures"] == 0


def test_outage_found_from_fref():
    assert outstage_logic.outage_start(waves(), VDD) == pytest.approx(105e-9, abs=0.1e-9)


def test_no_outage_fails():
    wave = waves()
    wave["v(fref)"] = steps([(moment, level) for rise in np.arange(5e-9, 200e-9, 10e-9)
                             for moment, level in ((rise, 1.0), (rise + 5e-9, 0.0))])
    with pytest.raises(MeasureError, match="no outage"):
        outstage_logic.figures(wave, VDD, WRITE)


def test_missing_return_fails():
    with pytest.raises(MeasureError, match="no return"):
        outstage_logic.figures(waves(missing=[(110e-9, 1.0)]), VDD, WRITE)


def test_missing_loss_fails():
    with pytest.raises(MeasureError, match="no loss"):
        outstage_logic.figures(waves(missing=[]), VDD, WRITE)


def test_missing_gear_fails():
    gears = [(10e-9, 1), (20e-9, 2), (30e-9, 3), (140e-9, 1), (180e-9, 3)]
    with pytest.raises(MeasureError, match="gears went"):
        outstage_logic.figures(waves(gears=gears), VDD, WRITE)


def test_gate_never_opens_fails():
    with pytest.raises(MeasureError, match="never opened"):
        outstage_logic.figures(waves(enable=[]), VDD, WRITE)


def test_gate_opening_after_outage_fails():
    with pytest.raises(MeasureError, match="after the reference"):
        outstage_logic.figures(waves(enable=[(105e-9, 1.0)]), VDD, WRITE)


def test_gear_glitch_is_no_event():
    gears = [(10e-9, 1), (20e-9, 2), (30e-9, 3), (70e-9, 2), (70.3e-9, 3), (140e-9, 1), (160e-9, 2),
             (180e-9, 3)]
    assert outstage_logic.figures(waves(gears=gears), VDD, WRITE)["gear_changes"] == 3


def test_gate_closure_counted():
    result = outstage_logic.figures(waves(enable=[(50e-9, 1.0), (60e-9, 0.0), (70e-9, 1.0)]), VDD, WRITE)
    assert result["gate_closures"] == 1


def test_missing_column_fails():
    wave = waves()
    del wave["v(missing)"]
    with pytest.raises(MeasureError, match="no column"):
        outstage_logic.figures(wave, VDD, WRITE)


# ----------------------------------------------------------------------------
#  Core clock
# ----------------------------------------------------------------------------

def test_whole_pulses():
    result = outstage_logic.figures(waves(core=clock(high=0.45e-9, start=52e-9)), VDD, WRITE)
    assert result["min_high_ns"] == pytest.approx(0.45, abs=0.003)
    assert result["min_low_ns"] == pytest.approx(0.55, abs=0.003)
    assert result["min_pulse_ns"] == pytest.approx(0.45, abs=0.003)
    assert result["runt_pulses"] == 0
    assert result["pulses_before_gate"] == 0
    assert result["longest_gap_ns"] == pytest.approx(1.0, abs=0.003)
    assert result["edge_step_ps"] == pytest.approx(2.0, abs=0.01)
    assert result["edge_error_ps"] < 0.01


@pytest.mark.parametrize("level", [1.0, 0.0])
def test_short_pulse_caught(level):
    """A 0.2 ns high time, or a 0.2 ns low time, in the middle of the run."""
    if level:
        middle = [(120e-9, 1.0), (120.2e-9, 0.0)]
    else:
        middle = [(120e-9, 1.0), (120.5e-9, 0.0), (120.7e-9, 1.0), (121.2e-9, 0.0)]
    core = clock(start=52e-9, stop=120.5e-9) + middle + clock(start=122e-9)
    result = outstage_logic.figures(waves(core=core), VDD, WRITE)
    assert result["min_pulse_ns"] == pytest.approx(0.2, abs=0.003)
    assert result["min_high_ns" if level else "min_low_ns"] == pytest.approx(0.2, abs=0.003)
    assert result["min_low_ns" if level else "min_high_ns"] == pytest.approx(0.5, abs=0.003)


def test_runt_caught():
    """An excursion to half the supply counts as a runt and leaves the widths whole."""
    core = sorted(clock(start=52e-9) + [(120.6e-9, 0.6), (120.8e-9, 0.0)])
    result = outstage_logic.figures(waves(core=core), VDD, WRITE)
    assert result["runt_pulses"] == 1


def test_pulse_before_gate_counted():
    core = sorted(clock(start=52e-9) + [(30e-9, 1.0), (30.5e-9, 0.0)])
    assert outstage_logic.figures(waves(core=core), VDD, WRITE)["pulses_before_gate"] == 1


def smooth_clock(time, high=0.45e-9, period=1e-9, start=52e-9, edge=30e-12):
    """clk_core with RC edges of the given time constant."""
    phase = np.mod(time - start, period)
    top = 1 - np.exp(-high / edge)
    level = np.where(phase < high, 1 - np.exp(-phase / edge), top * np.exp(-(phase - high) / edge))
    return np.where(time > start, level, 0.0) * VDD


def test_smooth_edges_measured():
    """RC edges cross half the supply after the same delay, so the widths are exact."""
    result = outstage_logic.figures(waves() | {"v(clk_core)": smooth_clock(TIME)}, VDD, WRITE)
    assert result["min_high_ns"] == pytest.approx(0.45, abs=0.001)
    assert result["min_low_ns"] == pytest.approx(0.55, abs=0.001)
    assert result["edge_error_ps"] < 0.1


@pytest.mark.parametrize("sample", [20e-12, 80e-12])
def test_coarse_samples_fail(sample):
    """Samples further apart than the deck's largest step fail."""
    coarse = np.arange(0.0, 200e-9, sample)
    wave = {name: np.interp(coarse, TIME, values) for name, values in waves().items()}
    wave["time"] = coarse
    wave["v(clk_core)"] = smooth_clock(coarse + 13e-12)
    with pytest.raises(MeasureError, match="known only"):
        outstage_logic.figures(wave, VDD, WRITE)


def test_stopped_clock_seen():
    result = outstage_logic.figures(waves(core=clock(start=52e-9, stop=100e-9) + clock(start=110e-9)), VDD, WRITE)
    assert result["longest_gap_ns"] == pytest.approx(12.0, abs=0.01)


# ----------------------------------------------------------------------------
#  Log and deck
# ----------------------------------------------------------------------------

def test_fcw_write_time(tmp_path):
    path = tmp_path / "log"
    path.write_text("time_ps event value\n1000 gear 0\n130000 fcw_write 20.500000\n140000 word 3 16 32 8 40\n")
    assert outstage_logic.fcw_write_time(path) == pytest.approx(130e-9)


def test_no_write_fails(tmp_path):
    path = tmp_path / "log"
    path.write_text("time_ps event value\n1000 gear 0\n")
    assert outstage_logic.fcw_write_time(path) is None
    with pytest.raises(MeasureError, match="no FCW write"):
        outstage_logic.figures(waves(), VDD, None)


@pytest.mark.parametrize("text", ["time_ps event value\n13x000 fcw_write 20.5\n",
                                  "time_ps event value\n1 fcw_write 20.5\n2 fcw_write 20.5\n"])
def test_bad_log_fails(tmp_path, text):
    path = tmp_path / "log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        outstage_logic.fcw_write_time(path)


def test_no_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no log"):
        outstage_logic.fcw_write_time(tmp_path / "missing.log")


def test_deck_lines_match_wrapper():
    text = outstage_logic.cosim_text(VDD, '"outstage_cosim.vvp"')
    assert "xdrv_en l_en" in text
    assert "alogic_in [fref_pad fref ckr ckv]" in text
    assert all(f"cp_{name} {name} 0" in text for name in outstage_logic.PROBES)


def test_sampler_step():
    half = outstage_logic.rtl_parameter(outstage_logic.ROOT / "rtl/tdc_decode.sv", "NOMINAL_HALF") / 256
    assert outstage_logic.sampler_step_ps() == pytest.approx(250 / half)
    assert 5.0 < outstage_logic.sampler_step_ps() < 9.0


def test_rtl_parameter_missing_fails(tmp_path):
    path = tmp_path / "x.sv"
    path.write_text("module x #(parameter int WIDTH = 4) ();\nendmodule\n")
    with pytest.raises(outstage_logic.BenchError):
        outstage_logic.rtl_parameter(path, "STEPS")
