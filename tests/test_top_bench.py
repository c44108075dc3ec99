# ============================================================================
#  test_top_bench.py      Block decks at the oscillator's top frequency
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import top_bench  # noqa: E402

TEMPLATE = """block bench title
.include ../spice/div_out.sp
.include ../other/keep.sp
vsrc vsrc 0 {vdd}
"""


def test_deck_takes_the_corner_and_the_parameters():
    text = top_bench.deck_text(TEMPLATE, "/run/header.spice", "/run/cells.spice", {"f_top": 2.2765e9})
    lines = text.split("\n")
    assert lines[0] == "block bench title"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param f_top = 2.2765e+09"]
    assert ".include ../spice/div_out.sp" not in text
    assert ".include ../other/keep.sp" in text


def test_deck_without_a_title_fails():
    with pytest.raises(top_bench.BenchError):
        top_bench.deck_text("\nvsrc vsrc 0 1", "h", "n", {})


def test_figures_are_read_from_echo_lines_only():
    log = "f_top_hz = 2.18e+09\nosc1                =  8.0e-09\nNote: x = y z\ntank_swing_v = 1.03\n"
    assert top_bench.figures(log) == {"f_top_hz": 2.18e9, "tank_swing_v": 1.03}


def test_garbled_figure_fails():
    with pytest.raises(top_bench.BenchError):
        top_bench.figures("f_top_hz = nine\n")


def test_top_frequency_checks_the_probe():
    assert top_bench.top_frequency({"f_top_hz": 2.2e9, "top_drift_ppm": 40, "tank_swing_v": 1.0}) == (2.2e9, 1.0)
    with pytest.raises(top_bench.BenchError):
        top_bench.top_frequency({"f_top_hz": 2.2e9, "top_drift_ppm": 1500, "tank_swing_v": 1.0})
    with pytest.raises(top_bench.BenchError):
        top_bench.top_frequency({"f_top_hz": 2.2e6, "top_drift_ppm": 40, "tank_swing_v": 1.0})
    with pytest.raises(top_bench.BenchError):
        top_bench.top_frequency({"f_top_hz": 2.2e9, "tank_swing_v": 1.0})


def test_error_lines_are_found():
    assert top_bench.failed_lines("ok\nError: unknown subckt\n") == ["Error: unknown subckt"]
    assert top_bench.failed_lines("doAnalyses: TRAN:  Timestep too small\n")
    assert not top_bench.failed_lines("Note: no errors here\n")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(top_bench.BenchError):
        top_bench.main(["benches/div_out.sp"])
