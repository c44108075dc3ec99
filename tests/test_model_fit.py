# ============================================================================
#  test_model_fit.py      Block parameters from waveforms
# ============================================================================

import pathlib

import numpy as np
import pytest

from model import fit
from model.waveform import ModelError, crossings, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 500e-12


def test_decision_point_brackets_the_true_point():
    rng = np.random.default_rng(1)
    fref = np.sort(rng.uniform(0, PERIOD, 125))
    decision = 77e-12
    # the sampling edge is the first edge on the grid k * PERIOD later than FREF + decision
    sample = PERIOD * np.ceil((fref + decision) / PERIOD)
    found, bracket = fit.decision_point(sample - fref, PERIOD)
    assert abs(found - decision) <= bracket / 2 + 1e-15
    assert bracket < 20e-12


def test_decision_point_refuses_inconsistent_lags():
    lags = np.linspace(10e-12, 400e-12, 20)
    lags[3] = 700e-12
    with pytest.raises(ModelError):
        fit.decision_point(lags, PERIOD)
    with pytest.raises(ModelError):
        fit.decision_point(lags[:4], PERIOD)


def code_for(offset_rise, offset_fall, step, rise_phase, duty=0.5, levels=88):
    """Code of a TDC whose level k reads CKV at offset + k step, CKV rising rise_phase after FREF."""
    code = []
    for k in range(levels):
        rise_at = offset_rise + k * step - rise_phase
        fall_at = offset_fall + k * step - rise_phase - duty * PERIOD
        last_rise = np.floor(rise_at / PERIOD)
        last_fall = np.floor(fall_at / PERIOD)
        code.append(int(last_rise > last_fall))
    return np.array(code)


@pytest.mark.parametrize("offset_rise, offset_fall", [(-85e-12, -80e-12), (40e-12, 33e-12)])
def test_tdc_thresholds_from_one_conversion(offset_rise, offset_fall):
    step = 8.33e-12
    rise_phase = 68.4e-12
    code = code_for(offset_rise, offset_fall, step, rise_phase)
    rises, falls = fit.transitions(code)
    found = fit.tdc_thresholds([(rises, falls, rise_phase, rise_phase + 0.5 * PERIOD)], PERIOD)
    assert found["step_s"] == pytest.approx(step, rel=0.02)
    assert found["offset_rise_s"] == pytest.approx(offset_rise, abs=step)
    assert found["offset_fall_s"] == pytest.approx(offset_fall, abs=step)


def test_tdc_thresholds_refuse_bubbles_and_one_polarity():
    code = code_for(-85e-12, -85e-12, 8.33e-12, 68.4e-12)
    code[30] = 1 - code[30]
    rises, falls = fit.transitions(code)
    with pytest.raises(ModelError):
        fit.tdc_thresholds([(rises, falls, 68.4e-12, 318.4e-12)], PERIOD)
    with pytest.raises(ModelError):
        fit.tdc_thresholds([(np.array([19, 79]), np.array([], int), 68.4e-12, 318.4e-12)], PERIOD)
    with pytest.raises(ModelError):
        fit.transitions([0, 1, 2, 0])


def test_switch_time_of_a_frequency_step():
    switch = 30.3e-9
    before, after = 2.0e9, 1.99e9
    phase_at_switch = before * switch
    edges_before = np.arange(1, int(phase_at_switch) + 1) / before
    count = np.arange(int(phase_at_switch) + 1, int(phase_at_switch) + 120)
    edges_after = switch + (count - phase_at_switch) / after
    edges = np.concatenate([edges_before, edges_after])
    found = fit.switch_time(edges, (20e-9, 30e-9), (35e-9, edges[-1]))
    assert found == pytest.approx(switch, abs=2e-12)


def test_delays_pair_each_edge_with_the_next():
    earlier = np.array([1.0, 2.0, 3.0]) * 1e-9
    later = earlier + 0.12e-9
    assert np.allclose(fit.delays(later, earlier, 0.5e-9), 0.12e-9)


def test_window_frequencies():
    edges = np.arange(0, 200) / 2.01e9
    found = fit.window_frequencies(edges, [10e-9, 40e-9], 40e-9, 20e-9)
    assert found == pytest.approx([2.01e9, 2.01e9], rel=1e-9)


def test_crossings_both_directions():
    t = np.linspace(0, 1, 1001)
    v = np.sin(2 * np.pi * 3 * (t - 0.05))
    assert crossings(t, v, 0.0, "rise") == pytest.approx([0.05, 0.05 + 1 / 3, 0.05 + 2 / 3], abs=1e-4)
    assert crossings(t, v, 0.0, "fall") == pytest.approx([0.05 + 1 / 6, 0.05 + 1 / 2, 0.05 + 5 / 6], abs=1e-4)
    with pytest.raises(ModelError):
        crossings(t, v, 0.0, "up")


def test_waveform_files_missing_or_garbled_fail():
    with pytest.raises(ModelError):
        read_wrdata(CASES / "model_missing.txt")
    with pytest.raises(ModelError):
        read_wrdata(CASES / "model_garbled.txt")


# ----------------------------------------------------------------------------
#  Retimer
# ----------------------------------------------------------------------------

def square(time, rises, falls, high=1.8):
    """A clean logic waveform with the given rising and falling edge times."""
    edges = np.concatenate([rises, falls])
    levels = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    order = np.argsort(edges)
    index = np.searchsorted(edges[order], time, side="right") - 1
    return np.where(index >= 0, levels[order][np.maximum(index, 0)], 0.0) * high


def retimer_wave(decision=77e-12, strobe=150e-12, missing=False):
    time = np.arange(0, 250e-9, 0.5e-12)
    ckv_rise = np.arange(0.2e-9, 251e-9, PERIOD)
    ckv_fall = ckv_rise + PERIOD / 2
    fref = 4e-9 + np.arange(120) * (4 * PERIOD + 4e-12)
    sample = ckv_rise[np.searchsorted(ckv_rise, fref + decision)]
    launch = sample + PERIOD / 2
    sample_fall = ckv_fall[np.searchsorted(ckv_fall, fref + 31e-12)]
    cap_fall = sample_fall + PERIOD + strobe
    strobes = launch + strobe
    wave = {"time": time, "v(fref)": square(time, fref, fref + 2 * PERIOD),
            "v(ckv)": square(time, ckv_rise, ckv_fall),
            "v(cap_rise)": square(time, [] if missing else strobes, fref + 2 * PERIOD + PERIOD),
            "v(cap_fall)": square(time, cap_fall, fref + 2 * PERIOD + 2 * PERIOD),
            "v(ckr)": square(time, launch + 185e-12, fref + 2 * PERIOD + PERIOD)}
    return wave


def test_retimer_fit_finds_the_decision_point_and_delays():
    found = fit.retimer(retimer_wave())
    assert found["decision_rise_s"] == pytest.approx(77e-12, abs=found["decision_rise_bracket_s"] / 2 + 1e-12)
    assert found["decision_fall_s"] == pytest.approx(31e-12, abs=found["decision_fall_bracket_s"] / 2 + 1e-12)
    assert found["decision_rise_bracket_s"] < 6e-12
    assert found["cap_rise_delay_s"] == pytest.approx(150e-12, abs=1e-12)
    assert found["cap_fall_delay_s"] == pytest.approx(150e-12, abs=1e-12)
    assert found["ckr_delay_s"] == pytest.approx(185e-12, abs=1e-12)


def test_retimer_fit_fails_without_strobes():
    with pytest.raises(ModelError, match="cap_rise"):
        fit.retimer(retimer_wave(missing=True))


# ----------------------------------------------------------------------------
#  Oscillator
# ----------------------------------------------------------------------------

def test_oscillator_fit_recovers_bits_cell_and_pushing():
    bits = np.array([2.7e-21 * 2 ** b for b in range(5)] + [1.9e-22 * 2 ** b for b in range(6)])
    cell = 4.8e-23
    constant = 2.1e-19
    pushing = 0.0073
    lead, hold, measure = 20e-9, 10e-9, 3e-9
    schedule = fit.settings_schedule()

    def frequency(setting):
        pvt, acq, cells, raised = setting
        base = 1 / np.sqrt(constant + fit.code_bits(pvt, acq) @ bits + cells * cell)
        return base * (1 + pushing * 0.05 * raised)

    # phase integrated over the settings, each taking effect 200 ps after its driver edge
    step = 2e-12
    time = np.arange(0, lead + (len(schedule) - 1) * hold, step)
    changes = lead + hold * np.arange(len(schedule) - 1) + 25e-12 + 200e-12
    index = np.searchsorted(changes, time, side="right")
    rate = np.array([frequency(setting) for setting in schedule])[index]
    phase = np.cumsum(rate) * step
    raised = np.array([setting[3] for setting in schedule])[index]
    vdd = 1.8 + 0.05 * raised
    tank = np.sin(2 * np.pi * phase)
    delayed = np.sin(2 * np.pi * (phase - 0.1))
    wave = {"time": time, "v(outp)": 0.4 * tank, "v(outn)": -0.4 * tank, "v(vdd)": vdd,
            "v(ckv)": np.where(delayed > 0, vdd, 0.0),
            "v(ckv2)": np.where(np.mod(np.floor(phase - 0.12), 2) > 0, vdd, 0.0),
            "v(clk1g)": np.where(np.mod(np.floor(phase - 0.15), 2) > 0, vdd, 0.0)}
    found = fit.oscillator(wave, schedule, lead, hold, measure, 0.05, 25e-12)
    assert np.allclose(found["inverse_square_bits"], bits, rtol=0.01)
    assert found["inverse_square_cell"] == pytest.approx(cell, rel=0.02)
    assert found["pushing_per_v"] == pytest.approx(pushing, rel=0.02)
    assert found["frequency_base_hz"] == pytest.approx(frequency(fit.BASE + (False,)), rel=1e-6)
    for bank in ("pvt", "acq", "trk"):
        assert found[f"{bank}_code_delay_s"] == pytest.approx(200e-12, abs=20e-12)
