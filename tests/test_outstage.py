# ============================================================================
#  test_outstage.py       Tests of the output-stage measurement
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import outstage  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
EDGE = 20e-12
TIME = np.arange(0.0, 40e-9, 2e-12)


def pulses(starts, widths, high=VDD):
    """A low signal with trapezoidal pulses, each given by its start and width."""
    points = [(0.0, 0.0)]
    for start, width in zip(starts, widths):
        points += [(start, 0.0), (start + EDGE, high), (start + width, high), (start + width + EDGE, 0.0)]
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def waves(clock):
    """Columns of a run: clk1g at 1 GHz, the enable high from 3 to 11 and 19 to 27 ns."""
    return {
        "time": TIME,
        "v(clk1g)": pulses(np.arange(0.0, 40e-9, 1e-9), [0.5e-9] * 40),
        "v(en)": pulses([3e-9, 19e-9], [8e-9, 8e-9]),
        "v(clk_core)": clock,
        "v(vsrc)": np.full(TIME.size, VDD),
    }


def gated(high=0.5e-9, period=1e-9):
    """clk_core that passes whole pulses from 2 ns after each enable rise to 1 ns after its fall."""
    starts = list(np.arange(5e-9, 12e-9, period)) + list(np.arange(21e-9, 28e-9, period))
    return starts, [high] * len(starts)


def test_whole_pulses():
    starts, widths = gated(high=0.45e-9)
    result = outstage.figures(waves(pulses(starts, widths)))
    assert result["min_high_ns"] == pytest.approx(0.45, abs=0.005)
    assert result["min_low_ns"] == pytest.approx(0.55, abs=0.005)
    assert result["min_pulse_ns"] == pytest.approx(0.45, abs=0.005)
    assert result["en_changes"] == 4
    assert result["clk_core_pulses"] == len(starts)
    assert result["runt_pulses"] == 0
    assert result["silent_windows"] == 0
    assert result["stray_pulses"] == 0


def test_short_high_time():
    starts, widths = gated()
    widths[3] = 0.2e-9
    result = outstage.figures(waves(pulses(starts, widths)))
    assert result["min_high_ns"] == pytest.approx(0.2, abs=0.005)
    assert result["min_pulse_ns"] == pytest.approx(0.2, abs=0.005)
    assert result["min_low_ns"] == pytest.approx(0.5, abs=0.005)


def test_short_low_time():
    starts, widths = gated()
    widths[3] = 0.85e-9
    result = outstage.figures(waves(pulses(starts, widths)))
    assert result["min_low_ns"] == pytest.approx(0.15, abs=0.005)
    assert result["min_pulse_ns"] == pytest.approx(0.15, abs=0.005)
    assert result["min_high_ns"] == pytest.approx(0.5, abs=0.005)


def test_runt_is_counted():
    starts, widths = gated()
    clock = pulses(starts, widths) + pulses([15e-9], [0.3e-9], high=0.6 * VDD)
    assert outstage.figures(waves(clock))["runt_pulses"] == 1


def test_pulse_cut_by_the_end_of_the_record_is_no_runt():
    starts, widths = gated()
    clock = pulses(starts, widths)
    clock[-30:] = np.linspace(0.0, 0.7 * VDD, 30)
    assert outstage.figures(waves(clock))["runt_pulses"] == 0
    clock[-60:-30] = np.linspace(0.0, 0.7 * VDD, 30)
    clock[-30:] = np.linspace(0.7 * VDD, 0.0, 30)
    assert outstage.figures(waves(clock))["runt_pulses"] == 1


def test_stray_and_silent_windows():
    starts, widths = gated()
    starts, widths = starts[:7] + [16e-9], widths[:7] + [0.5e-9]
    result = outstage.figures(waves(pulses(starts, widths)))
    assert result["stray_pulses"] == 1
    assert result["silent_windows"] == 1


def test_pulses_before_the_first_enable_edge_are_ignored():
    starts, widths = gated()
    clock = pulses([0.5e-9] + starts, [0.1e-9] + widths)
    assert outstage.figures(waves(clock))["min_pulse_ns"] == pytest.approx(0.5, abs=0.005)


def test_clock_held_low_fails():
    with pytest.raises(MeasureError):
        outstage.figures(waves(np.zeros(TIME.size)))


def test_missing_column_fails():
    starts, widths = gated()
    columns = waves(pulses(starts, widths))
    del columns["v(en)"]
    with pytest.raises(MeasureError):
        outstage.figures(columns)


def test_enable_that_never_moves_fails():
    starts, widths = gated()
    columns = waves(pulses(starts, widths))
    columns["v(en)"] = np.zeros(TIME.size)
    with pytest.raises(MeasureError):
        outstage.figures(columns)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        outstage.main(["top"])


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "outstage_top.txt").write_text("time v(clk_core)\n0 0\n1e-9 zero\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        outstage.main(["top"])


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        outstage.main(["top"])


def write_run(folder, name, columns):
    names = list(columns)
    table = np.column_stack([columns[column] for column in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in table)
    (folder / name).write_text(text + "\n")


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    starts, widths = gated(high=0.45e-9)
    write_run(tmp_path, "outstage_top.txt", waves(pulses(starts, widths)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    outstage.main(["top"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["min_pulse_ns"]) == pytest.approx(0.45, abs=0.005)
    assert float(printed["min_pulse_ns_top"]) == pytest.approx(0.45, abs=0.005)
    assert int(float(printed["en_changes_top"])) == 4


def test_worst_of_two_runs_in_both_orders(tmp_path, monkeypatch, capsys):
    starts, widths = gated(high=0.45e-9)
    write_run(tmp_path, "outstage_a.txt", waves(pulses(starts, widths)))
    starts, widths = gated(high=0.42e-9)
    write_run(tmp_path, "outstage_b.txt", waves(pulses(starts, widths)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for order in (["a", "b"], ["b", "a"]):
        outstage.main(order)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["min_pulse_ns"]) == pytest.approx(0.42, abs=0.005)
        assert float(printed["min_high_ns"]) == pytest.approx(0.42, abs=0.005)


def test_one_missing_run_fails(tmp_path, monkeypatch):
    starts, widths = gated(high=0.45e-9)
    write_run(tmp_path, "outstage_top.txt", waves(pulses(starts, widths)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        outstage.main(["1g9", "top"])
