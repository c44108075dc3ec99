# ============================================================================
#  test_model_edges.py    Oscillator and edge-timed blocks
# ============================================================================

import math

import numpy as np
import pytest

from model.edges import Blocks, Oscillator
from model.waveform import ModelError

F0 = 2.0e9


def oscillator_parameters(f0=F0):
    bits = [1e-21 * 2 ** b for b in range(5)] + [1e-22 * 2 ** b for b in range(6)]
    cell = 2e-23
    constant = 1 / f0 ** 2 - bits[4] - bits[10] - 8 * cell      # f0 at pvt 16, acq 32, 8 cells
    return {"inverse_square_constant": constant, "inverse_square_bits": bits, "inverse_square_cell": cell,
            "pushing_per_v": 0.0, "temperature_per_c": 0.0, "vdd": 1.8, "temp": 27.0}


def flat(time):
    return 1.8, 27.0


def parameters(decision_rise=77e-12):
    return {"oscillator": oscillator_parameters(),
            "clocks": {f"{name}_{kind}": value for name in ("ckv_rise", "ckv_fall", "ckv2", "clk1g")
                       for kind, value in (("delay_s", 100e-12), ("delay_per_v", 0.0))},
            "tdc": {"step_s": 8e-12, "offset_rise_s": -80e-12, "offset_fall_s": -80e-12, "levels": 88},
            "retimer": {"decision_rise_s": decision_rise, "decision_fall_s": 31e-12, "cap_rise_delay_s": 150e-12,
                        "cap_fall_delay_s": 130e-12, "ckr_delay_s": 185e-12, "ckr_fall_delay_s": 275e-12},
            "counter": {"count_delay_s": 80e-12}}


def test_phase_follows_a_code_change():
    osc = Oscillator(oscillator_parameters(), flat, [16, 32, 8])
    assert float(osc.phase(10e-9)) == pytest.approx(20.0)
    osc.add(10e-9, "cells", 16)
    new = 1 / math.sqrt(oscillator_parameters()["inverse_square_constant"] + 1e-21 * 16 + 1e-22 * 32 + 16 * 2e-23)
    assert new < F0
    assert float(osc.phase(20e-9)) == pytest.approx(20.0 + new * 10e-9)
    assert float(osc.time_of(20.0 + new * 10e-9)) == pytest.approx(20e-9)


def test_an_unmeasured_temperature_coefficient_holds_only_at_its_own_temperature():
    unmeasured = oscillator_parameters() | {"temperature_per_c": None}
    osc = Oscillator(unmeasured, flat, [16, 32, 8])
    assert float(osc.phase(10e-9)) == pytest.approx(20.0)
    with pytest.raises(ModelError):
        Oscillator(unmeasured, lambda time: (1.8, 28.0), [16, 32, 8]).phase(10e-9)


def test_events_out_of_order_give_one_history():
    first = Oscillator(oscillator_parameters(), flat, [16, 32, 8])
    second = Oscillator(oscillator_parameters(), flat, [16, 32, 8])
    first.add(5e-9, "acq", 33)
    first.add(9e-9, "cells", 4)
    second.add(9e-9, "cells", 4)
    second.add(5e-9, "acq", 33)
    assert float(first.phase(30e-9)) == pytest.approx(float(second.phase(30e-9)))
    assert first.codes(20e-9) == {"pvt": 16, "acq": 33, "cells": 4}


def test_forgetting_keeps_the_phase():
    osc = Oscillator(oscillator_parameters(), flat, [16, 32, 8])
    for n in range(200):
        osc.add(n * 1e-9, "cells", 8 + n % 2)
    before = float(osc.phase(250e-9))
    osc.forget(150e-9)
    assert len(osc.events) < 100
    assert float(osc.phase(250e-9)) == pytest.approx(before)


def test_count_takes_old_upper_bits_inside_the_settle_delay():
    osc = Oscillator(oscillator_parameters(), flat, [16, 32, 8])
    blocks = Blocks(parameters(), osc, flat)
    # tank rising crossing 40 (an even toggle, CKV2 rises) at 20 ns, CKV2 moves 100 ps later
    clean = blocks.count(20e-9 + 100e-12 + 200e-12)
    inside = blocks.count(20e-9 + 100e-12 + 40e-12)
    before = blocks.count(20e-9 + 100e-12 - 10e-12)
    assert clean == 40 % 64
    assert before == 39 % 64
    assert inside == 38 % 64


def test_tdc_code_rises_where_offset_and_step_put_it():
    osc = Oscillator(oscillator_parameters(), flat, [16, 32, 8])
    blocks = Blocks(parameters(), osc, flat)
    fref = 20e-9 - 30e-12                    # CKV rises at 20.1 ns, 130 ps after FREF
    code = blocks.tdc_code(fref)
    # level k reads CKV at FREF - 80 ps + 8 k ps: the rise at 130 ps lies between levels 26 and 27, the fall
    # at 380 ps between 57 and 58, and the next rise at 630 ps between 88 and 89, past the last level
    rises = np.nonzero((code[:-1] == 0) & (code[1:] == 1))[0] + 1
    falls = np.nonzero((code[:-1] == 1) & (code[1:] == 0))[0] + 1
    assert list(rises) == [27]
    assert list(falls) == [58]


@pytest.mark.parametrize("shift, expected", [(-1e-12, 0), (1e-12, 1)])
def test_retimer_takes_the_next_edge_past_its_decision_point(shift, expected):
    osc = Oscillator(oscillator_parameters(), flat, [16, 32, 8])
    blocks = Blocks(parameters(), osc, flat)
    # CKV rising edge 40 at 20.1 ns; FREF placed so that the edge lies just after or before the decision point
    fref = 20.1e-9 - 77e-12 + shift
    strobes = blocks.retime(fref)
    assert strobes["sample_rise"] == 40 + expected
    assert strobes["ckr"] == pytest.approx(float(blocks.ckv_fall(40 + expected)) + 185e-12)


def test_ckv32_moves_every_sixteen_cycles():
    osc = Oscillator(oscillator_parameters(), flat, [16, 32, 8])
    blocks = Blocks(parameters(), osc, flat)
    edges = blocks.ckv32_edges(10e-9, 50e-9)
    assert np.allclose(np.diff(edges), 16 / F0)
    assert edges[0] >= 10e-9 and edges[-1] <= 50e-9
    assert edges.size == 5
