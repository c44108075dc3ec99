# ============================================================================
#  test_divider.py        Division ratio and duty of a clock block
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
STEP = 1e-12
INDEX = np.arange(16000)
TIME = INDEX * STEP


def square(period, high, delay=0):
    period, high, delay = (round(x / STEP) for x in (period, high, delay))
    return VDD * (((INDEX - delay) % period) < high)


def run(output, tank=True):
    columns = {"time": TIME, "clock_out": output, "supply": np.full(TIME.size, VDD)}
    if tank:
        columns["tank"] = 0.7 * np.sin(2 * np.pi * TIME / 0.5e-9)
    else:
        columns["clock_in"] = square(0.5e-9, 0.25e-9)
    return columns


def test_divide_by_two_on_a_tank():
    result = divider.figures(run(square(1e-9, 0.47e-9, 0.1e-9)), 2)
    assert result["ratio"] == 2
    assert result["duty_pct"] == pytest.approx(47, abs=0.3)
    assert result["f_in_ghz"] == pytest.approx(2.0, rel=1e-3)


def test_divide_by_three_is_seen():
    result = divider.figures(run(square(1.5e-9, 0.75e-9, 0.1e-9), tank=False), 2)
    assert result["ratio"] == 3


def test_a_buffer_that_doubles_edges_is_seen():
    result = divider.figures(run(square(0.25e-9, 0.125e-9, 0.05e-9)), 1)
    assert result["ratio"] == 0


def test_missing_column_fails():
    columns = run(square(1e-9, 0.5e-9, 0.1e-9))
    del columns["supply"]
    with pytest.raises(MeasureError):
        divider.figures(columns, 2)


def test_stopped_output_fails():
    with pytest.raises(MeasureError):
        divider.figures(run(np.zeros(TIME.size)), 2)


def write_run(folder, name, columns):
    names = list(columns)
    table = np.column_stack([columns[column] for column in names])
    (folder / name).write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in table))


def test_worst_of_two_runs_in_both_orders(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, "clock_a.txt", run(square(1e-9, 0.47e-9, 0.1e-9)))
    write_run(tmp_path, "clock_b.txt", run(square(1e-9, 0.56e-9, 0.1e-9)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for order in (["a", "b"], ["b", "a"]):
        divider.main(["2", *order])
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["duty_pct"]) == pytest.approx(56, abs=0.3)
        assert float(printed["duty_pct_a"]) == pytest.approx(47, abs=0.3)
        assert int(float(printed["ratio"])) == 2


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        divider.main(["2", "top"])
