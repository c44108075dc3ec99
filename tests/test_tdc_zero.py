# ============================================================================
#  test_tdc_zero.py       TDC zero against the retimer's decisions
# ============================================================================

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tdc_zero  # noqa: E402
from model.waveform import ModelError  # noqa: E402

PERIOD = 500e-12


def parts(offset_rise, offset_fall, decision_rise, decision_fall):
    tdc = {"offset_rise_s": offset_rise, "offset_fall_s": offset_fall}
    retimer = {"period_s": PERIOD, "decision_rise_s": decision_rise, "decision_fall_s": decision_fall}
    return tdc, retimer


def test_residue_is_decision_less_zero():
    found = tdc_zero.residues(*parts(-62e-12, -68e-12, 75e-12, 30e-12))
    assert found["residue_rise_ps"] == pytest.approx(137.0)
    assert found["residue_fall_ps"] == pytest.approx(98.0)
    assert found["residue_ps"] == pytest.approx(137.0)


def test_residue_sign_and_worst_in_both_orders():
    early = tdc_zero.residues(*parts(80e-12, 60e-12, 60e-12, 90e-12))
    assert early["residue_rise_ps"] == pytest.approx(-20.0)
    assert early["residue_fall_ps"] == pytest.approx(30.0)
    assert early["residue_ps"] == pytest.approx(30.0)
    late = tdc_zero.residues(*parts(60e-12, 80e-12, 90e-12, 60e-12))
    assert late["residue_rise_ps"] == pytest.approx(30.0)
    assert late["residue_fall_ps"] == pytest.approx(-20.0)
    assert late["residue_ps"] == pytest.approx(30.0)


def test_residue_folds_into_half_a_period():
    found = tdc_zero.residues(*parts(-240e-12, 240e-12, 240e-12, -240e-12))
    assert found["residue_rise_ps"] == pytest.approx(-20.0)
    assert found["residue_fall_ps"] == pytest.approx(20.0)


def test_missing_parts_fail():
    tdc, retimer = parts(10e-12, 10e-12, float("nan"), 10e-12)
    with pytest.raises(ModelError):
        tdc_zero.residues(tdc, retimer)
    tdc, retimer = parts(10e-12, 10e-12, 10e-12, 10e-12)
    with pytest.raises(ModelError):
        tdc_zero.residues({"offset_rise_s": 1e-12}, retimer)
    retimer["period_s"] = 0.0
    with pytest.raises(ModelError):
        tdc_zero.residues(tdc, retimer)


def devices(path, name):
    """Device lines of a subcircuit, whitespace and comments dropped."""
    text = (ROOT / path).read_text()
    body = re.search(rf"(?ms)^\.subckt {name} .*?\n(.*?)^\.ends", text)
    assert body, f"{path} holds no {name}"
    lines = [line.split("$")[0].split() for line in body[1].splitlines()]
    return [line for line in lines if line and not line[0].startswith("*")]


def test_replica_latch_is_the_retimers():
    assert devices("spice/tdc.sp", "tdc_fref_latch") == devices("spice/retimer.sp", "retimer_latch")
