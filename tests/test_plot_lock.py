# ============================================================================
#  test_plot_lock.py      Lock time and phase scaling from a cosim log
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "behavioural"))

import plot_lock  # noqa: E402

HEADER = " ".join(plot_lock.COLUMNS)
FCW = 20.25
PERIOD_PS = 1e12 / (FCW * 100e6)


def write_log(path, errors_ps, gears, fails=None, unknown_rows=0):
    """A log with the given errors, after rows that reset leaves unknown."""
    fails = fails or [0] * len(errors_ps)
    lines = [HEADER] + [f"{10000 * index + 600} 0 0 x x 524288 0 0 1 x 0" for index in range(unknown_rows)]
    for index, (error, gear, fail) in enumerate(zip(errors_ps, gears, fails), start=unknown_rows):
        code = int(round(error / PERIOD_PS * 1024))
        lines.append(f"{10000 * index + 600} {gear} {code} 16 32 524288 8 {fail} 0 0 0")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_scale_and_reset_rows(tmp_path):
    errors = [100.0] * 30
    log = plot_lock.read_log(write_log(tmp_path / "a.log", errors, [1] * 10 + [2] * 10 + [3] * 10, unknown_rows=2))
    assert log["time_ps"].size == 30
    assert plot_lock.phase_error_ps(log, FCW)[0] == pytest.approx(100.0, abs=0.5)


def test_lock_index_needs_64_clean_tracking_cycles(tmp_path):
    gears = [1] * 20 + [2] * 20 + [3] * 150
    errors = [300.0] * 40 + [50.0] * 10 + [5.0] * 140
    log = plot_lock.read_log(write_log(tmp_path / "b.log", gears=gears, errors_ps=errors))
    error_ps = plot_lock.phase_error_ps(log, FCW)
    assert plot_lock.lock_index(error_ps, log["gear"]) == 50 + 63


def test_lock_restarts_after_a_large_error_either_sign(tmp_path):
    gears = [3] * 200
    for spike in (30.0, -30.0):
        errors = [5.0] * 200
        errors[40] = spike
        log = plot_lock.read_log(write_log(tmp_path / "c.log", errors, gears))
        error_ps = plot_lock.phase_error_ps(log, FCW)
        assert plot_lock.lock_index(error_ps, log["gear"]) == 41 + 63


def test_no_lock_outside_tracking(tmp_path):
    log = plot_lock.read_log(write_log(tmp_path / "d.log", [1.0] * 100, [2] * 100))
    error_ps = plot_lock.phase_error_ps(log, FCW)
    assert plot_lock.lock_index(error_ps, log["gear"]) is None


def test_gear_changes(tmp_path):
    log = plot_lock.read_log(write_log(tmp_path / "e.log", [0.0] * 30, [0] * 5 + [1] * 10 + [3] * 15))
    assert plot_lock.gear_changes(log) == [(50600, 1), (150600, 3)]


def test_missing_log_fails(tmp_path):
    with pytest.raises(plot_lock.LogError):
        plot_lock.read_log(tmp_path / "missing.log")


def test_garbled_log_fails(tmp_path):
    wrong_header = tmp_path / "f.log"
    wrong_header.write_text("time gear\n1 2\n3 4\n")
    with pytest.raises(plot_lock.LogError):
        plot_lock.read_log(wrong_header)
    not_numbers = tmp_path / "g.log"
    not_numbers.write_text(HEADER + "\n" + "1 2 3 4 5 6 7 8 9 0 0\n" + "1 2 x 4 5 6 7 8 9 0 0\n" * 3)
    with pytest.raises(plot_lock.LogError):
        plot_lock.read_log(not_numbers)
    short_row = tmp_path / "h.log"
    short_row.write_text(HEADER + "\n1 2 3\n4 5 6\n")
    with pytest.raises(plot_lock.LogError):
        plot_lock.read_log(short_row)


def test_plot_writes_a_small_png(tmp_path):
    gears = [1] * 20 + [2] * 20 + [3] * 100
    errors = list(np.linspace(500.0, 30.0, 40)) + [5.0] * 100
    path = write_log(tmp_path / "i.log", errors, gears)
    output = tmp_path / "lock.png"
    assert plot_lock.main([str(path), str(output), "--fcw", str(FCW)]) == 0
    assert output.is_file() and 0 < output.stat().st_size < 100_000
