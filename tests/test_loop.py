# ============================================================================
#  test_loop.py           Loop bench ports, decks and figures
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import loop  # noqa: E402
from loop import LoopError  # noqa: E402
from test_loopwave import ALPHA, FCW, FREF_HZ, RHO, closed_loop  # noqa: E402

VDD = 1.8


# ----------------------------------------------------------------------------
#  Ports
# ----------------------------------------------------------------------------

def test_top_ports_of_the_present_netlist():
    ports = loop.subckt_ports(ROOT / "spice/knipl_top.sp", "knipl_top")
    assert ports[0] == "fref" and ports[-1] == "vss"
    assert loop.levels_of(ports) == 88


def test_the_present_logic_meets_the_present_tdc():
    top = loop.subckt_ports(ROOT / "spice/knipl_top.sp", "knipl_top")
    inputs, outputs = loop.logic_nodes(loop.logic_ports(ROOT / "benches/cosim/knipl_cosim.sv"), top)
    assert inputs[:4] == ["ckr", "ckv32", "q87", "q86"]
    assert inputs[2:90] == [f"q{k}" for k in range(87, -1, -1)]
    assert inputs[-13:-12] == ["q0"] and inputs[-1] == "count_fall0"
    assert "locked" in outputs and outputs[:2] == ["pvt4", "pvt3"]


@pytest.mark.parametrize("levels", [80, 96])
def test_a_tdc_wider_or_narrower_than_the_logic_fails(tmp_path, levels):
    ports = loop.subckt_ports(ROOT / "spice/knipl_top.sp", "knipl_top")
    first = ports.index("q87")
    ports[first:first + 88] = [f"q{k}" for k in range(levels - 1, -1, -1)]
    (tmp_path / "top.sp").write_text(".subckt knipl_top " + " ".join(ports) + "\n.ends knipl_top\n")
    top = loop.subckt_ports(tmp_path / "top.sp", "knipl_top")
    assert loop.levels_of(top) == levels
    with pytest.raises(LoopError):
        loop.logic_nodes(loop.logic_ports(ROOT / "benches/cosim/knipl_cosim.sv"), top)


def test_a_missing_subcircuit_or_module_fails(tmp_path):
    with pytest.raises(LoopError):
        loop.subckt_ports(ROOT / "spice/knipl_top.sp", "knipl_bottom")
    empty = tmp_path / "empty.sv"
    empty.write_text("module other (input logic a);\nendmodule\n")
    with pytest.raises(LoopError):
        loop.logic_ports(empty)


def test_a_deck_with_every_tdc_level():
    ports = loop.subckt_ports(ROOT / "spice/knipl_top.sp", "knipl_top")
    deck = loop.with_tdc_levels((ROOT / "benches/loop.sp").read_text(), ports)
    save = next(line for line in deck.split("\n") if line.startswith("save "))
    write = next(line for line in deck.split("\n") if line.startswith("wrdata loop.txt "))
    for line in (save, write):
        assert "v(q0) " in line and "v(q87) " in line and "v(xtop.ckv)" in line


def test_the_settling_deck_with_every_tdc_level():
    ports = loop.subckt_ports(ROOT / "spice/knipl_top.sp", "knipl_top")
    deck = loop.with_tdc_levels((ROOT / "benches/settle.sp").read_text(), ports, "settle.txt")
    write = next(line for line in deck.split("\n") if line.startswith("wrdata settle.txt "))
    assert "v(q0) " in write and "v(q87) " in write and write.endswith("v(ckr)")


def test_a_deck_without_its_output_line_fails():
    ports = loop.subckt_ports(ROOT / "spice/knipl_top.sp", "knipl_top")
    with pytest.raises(LoopError):
        loop.with_tdc_levels((ROOT / "benches/settle.sp").read_text(), ports, "loop.txt")
    with pytest.raises(LoopError):
        loop.with_tdc_levels((ROOT / "benches/loop.sp").read_text().replace("\nsave ", "\n* "), ports)


def test_code_levels_and_their_limits():
    levels = loop.code_levels(11, 40, 3)
    assert [levels[f"pvt{bit}"] for bit in range(5)] == [1, 1, 0, 1, 0]
    assert [levels[f"acq{bit}"] for bit in range(6)] == [0, 0, 0, 1, 0, 1]
    assert sum(levels[f"trk{bit}"] for bit in range(16)) == 3
    with pytest.raises(LoopError):
        loop.code_levels(32, 40, 3)
    with pytest.raises(LoopError):
        loop.code_levels(11, 40, 17)


def test_design_coefficients_of_the_logic(tmp_path):
    assert loop.design_coefficients() == (11 / 256, 11 / 256 / 256)
    registers = tmp_path / "regs.sv"
    registers.write_text("            alpha          <= 8'd24;\n            integral_shift <= 4'd6;\n")
    assert loop.design_coefficients(registers) == (24 / 256, 24 / 256 / 64)
    registers.write_text("            alpha          <= 8'd24;\n            alpha <= 8'd11;\n"
                         "            integral_shift <= 4'd6;\n")
    with pytest.raises(LoopError):
        loop.design_coefficients(registers)
    registers.write_text("            gain <= 8'd24;\n            integral_shift <= 4'd6;\n")
    with pytest.raises(LoopError):
        loop.design_coefficients(registers)


# ----------------------------------------------------------------------------
#  Waveform edges
# ----------------------------------------------------------------------------

def test_tank_edges_are_the_rising_difference():
    time = np.arange(0, 5e-9, 1e-12)
    wave = {"time": time, "v(xtop.outp)": 1.8 + 0.4 * np.sin(2 * np.pi * 2e9 * time - 0.5),
            "v(xtop.outn)": 1.8 - 0.4 * np.sin(2 * np.pi * 2e9 * time - 0.5)}
    edges = loop.tank_edges(wave)
    assert edges[0] == pytest.approx(0.5 / (2 * np.pi * 2e9), abs=1e-14)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 0.5e-9), abs=1e-14)


def test_fitted_frequency_needs_edges():
    assert loop.fitted_frequency(np.arange(20) / 2.01e9) == pytest.approx(2.01e9)
    with pytest.raises(LoopError):
        loop.fitted_frequency(np.arange(3) / 2e9)


def test_settled_frequency_of_a_steady_and_a_starting_oscillator():
    edges = np.arange(60) / 2.01e9
    assert loop.settled_frequency(edges, 2e-9, 27e-9) == pytest.approx(2.01e9)
    # the period shrinks by 0.2% over the window, as at ff in the first 40 ns
    starting = np.cumsum(np.linspace(1.001, 0.999, 60)) / 2.01e9
    with pytest.raises(LoopError):
        loop.settled_frequency(starting, 2e-9, 27e-9)


def test_sweep_window_of_a_steady_tank():
    edges = np.arange(40) / 2.02e9
    assert loop.window_frequency(edges, 3.2e-9, 8e-9) == pytest.approx(2.02e9)


@pytest.mark.parametrize("sign", [1, -1])
def test_sweep_window_of_a_tank_still_starting_fails(sign):
    # 1 MHz a ns in either direction, as the whole deck's tank at ff
    periods = 1 / (2.00e9 + sign * 1e15 * np.arange(40) / 2.0e9)
    with pytest.raises(LoopError, match="had not settled"):
        loop.window_frequency(np.cumsum(periods), 3.2e-9, 8e-9)


def test_sweep_window_drift_under_the_limit_passes():
    periods = 1 / (2.00e9 + 20e12 * np.arange(40) / 2.0e9)
    assert loop.window_frequency(np.cumsum(periods), 3.2e-9, 8e-9) == pytest.approx(2.0001e9, abs=0.2e6)


def test_sweep_window_without_edges_fails():
    with pytest.raises(LoopError):
        loop.window_frequency(np.arange(40) / 2.02e9, 30e-9, 32e-9)


def tdc_wave(codes, edges, levels=88):
    times = np.sort(np.concatenate([edges + loop.TDC_READ_S - 1e-10, edges + loop.TDC_READ_S + 1e-10]))
    wave = {"time": times}
    for k in range(levels):
        wave[f"v(q{k})"] = np.array([
            VDD * codes[min(int(np.searchsorted(edges + loop.TDC_READ_S, time)) - 1, len(codes) - 1)][k]
            if time > edges[0] + loop.TDC_READ_S else 0.0 for time in times])
    return wave


def ckv_code(first_rise, high, low, levels=88):
    return [int((k - first_rise) % (high + low) < high) for k in range(levels)]


def test_tdc_times_of_known_codes_in_both_orders():
    edges = np.array([3e-9, 13e-9, 23e-9])
    wave = tdc_wave([ckv_code(5, 30, 28), ckv_code(5, 30, 28), ckv_code(12, 32, 26)], edges)
    assert loop.tdc_times(wave, edges, VDD, 88) == pytest.approx((31.0, 27.0))
    wave = tdc_wave([ckv_code(5, 30, 28), ckv_code(12, 32, 26), ckv_code(5, 30, 28)], edges)
    assert loop.tdc_times(wave, edges, VDD, 88) == pytest.approx((31.0, 27.0))


def test_tdc_times_need_an_edge_pair():
    edges = np.array([3e-9, 13e-9])
    with pytest.raises(LoopError):
        loop.tdc_times(tdc_wave([[1] * 88, [1] * 88], edges), edges, VDD, 88)


def test_tdc_times_need_a_high_and_a_low_time():
    # the first rise too late for a high time in both codes, as in the ff check
    edges = np.array([3e-9, 13e-9, 23e-9])
    wave = tdc_wave([ckv_code(5, 37, 34), ckv_code(68 - 71, 37, 34), ckv_code(61 - 71, 37, 34)], edges)
    with pytest.raises(LoopError, match="0 complete high"):
        loop.tdc_times(wave, edges, VDD, 88)


def test_check_timing_covers_the_window_and_the_codes():
    edges, stop = loop.check_timing()
    assert edges.size == loop.CHECK_CODES + 1 and edges[0] == loop.FIRST_EDGE_S
    assert stop >= loop.CHECK_STOP_S and stop > edges[-1] + loop.TDC_READ_S


# ----------------------------------------------------------------------------
#  Bias operating point
# ----------------------------------------------------------------------------

def test_bias_voltages_of_a_printed_point():
    values = loop.bias_voltages((CASES / "loop_bias_good.log").read_text())
    assert values == {"mir": 1.1917493294, "fb": 1.3644880242, "ref": 0.67792610143, "tg": 0.68578697302,
                      "vr": 1.1912732077, "vb": 0.54057759883}


@pytest.mark.parametrize("name", ["loop_bias_stepped.log", "loop_bias_missing.log", "loop_bias_garbled.log"])
def test_bad_bias_points_fail(name):
    with pytest.raises(LoopError):
        loop.bias_voltages((CASES / name).read_text())


# ----------------------------------------------------------------------------
#  The logic's log
# ----------------------------------------------------------------------------

def test_reading_the_log():
    log = loop.read_cosim_log(CASES / "loop_cosim_good.log")
    assert list(log["phase_error"]) == [-12, 7]
    assert list(log["check_fail"]) == [0, 1]


def test_unknown_values_before_tracking_are_kept_and_in_tracking_fail(tmp_path):
    path = tmp_path / "cosim.log"
    path.write_text((CASES / "loop_cosim_good.log").read_text() + "45000 3 x 11 41 600200 10 0 0 0 0\n")
    log = loop.read_cosim_log(path)
    assert list(log["unknown"]) == [False, False, True]
    wave, log = synthetic_run()
    log["unknown"] = np.zeros(log["gear"].size, bool)
    log["unknown"][0] = True
    figures_of(wave, log)
    log["unknown"][START + 5] = True
    with pytest.raises(LoopError):
        figures_of(wave, log)


@pytest.mark.parametrize("name", ["loop_cosim_garbled.log", "loop_cosim_no_word.log", "absent.log"])
def test_bad_logs_fail(name):
    with pytest.raises(LoopError):
        loop.read_cosim_log(CASES / name)


# ----------------------------------------------------------------------------
#  A closed run with a known answer
# ----------------------------------------------------------------------------

RESTART = 2
START   = RESTART + 6
STEP_AT = START + 2
LATENCY = 4
LANDING = 0.55


def synthetic_run(gain=1.0, lag=2, word_error=None, failed_rows=(), settling_s=0.0):
    """Waveforms and log of a loop that follows the designed filter from its first word on edge START, the
    reference restarted on edge RESTART, with the logic's word lag cycles late and CKR falling 0.55 of a
    period after FREF."""
    fref, ckv, error, _ = closed_loop(gain=gain, cycles=22, step_at=STEP_AT, step_s=60e-12, latency=LATENCY,
                                      landing=LANDING)
    time = np.arange(fref[0] - 2.5e-9, fref[-1] + 0.5e-9, 2e-12)
    phase = np.interp(time, ckv, np.arange(ckv.size))

    def pulses(rise_s, fall_s):
        level = np.clip(((time[:, None] - fref[None, :] - rise_s) / 100e-12 + 0.5), 0, 1)
        fall = np.clip(((time[:, None] - fref[None, :] - fall_s) / 100e-12 + 0.5), 0, 1)
        return VDD * np.clip(np.sum(level - fall, axis=1), 0, 1)

    # CKV 300 ps after the tank, plus settling where asked
    late = 300e-12 + (settling_s * np.exp(-(time - fref[RESTART]) / 5e-9) if settling_s else 0.0)
    ckv_phase = np.interp(time - late, ckv, np.arange(ckv.size))
    wave = {"time": time, "v(fref)": pulses(0.0, 5e-9), "v(ckr)": pulses(0.45e-9, LANDING * 10e-9),
            "v(xtop.outp)": VDD + 0.4 * np.sin(2 * np.pi * phase), "v(xtop.outn)": VDD - 0.4 * np.sin(2 * np.pi * phase),
            "v(xtop.ckv)": VDD * np.clip(0.5 + 4 * np.sin(2 * np.pi * ckv_phase), 0, 1)}

    # tracking from two rows before the restart word, which five stale words follow
    words = error if word_error is None else error + word_error
    rows = np.arange(fref.size)
    log = {"time_ps": np.round((fref + 0.5e-9) * 1e12).astype(int),
           "gear": np.where(rows >= RESTART + lag - 2, 3, 0),
           "phase_error": np.array([int(round((words[m - lag] - error[RESTART]) * 1024)) if m >= START + lag else 0
                                    for m in rows]),
           "check_fail": np.zeros(rows.size, int),
           "held": (rows < START + lag).astype(int),
           "restart": (rows == RESTART + lag).astype(int),
           "unknown": np.zeros(rows.size, bool)}
    for row in failed_rows:
        log["check_fail"][row] = 1
    return wave, log


def figures_of(wave, log, step_at=STEP_AT, cycles=10):
    return loop.loop_figures(wave, log, VDD, step_at, cycles, ALPHA, RHO, LATENCY, integral_latency=LATENCY)


def test_figures_of_a_known_closed_run():
    figures = figures_of(*synthetic_run())
    assert figures["restart"] == RESTART and figures["window"].start == START and figures["lag"] == 2
    assert figures["count_errors"] == 0
    assert figures["word_spread_s"] < 1e-12
    assert figures["landing"] == pytest.approx(LANDING, abs=0.01)
    assert figures["correction_gain"] == pytest.approx(1.0, rel=0.02)
    assert abs(figures["buffer_settling_s"]) < 0.5e-12


def test_a_weak_loop_shows_its_gain():
    assert figures_of(*synthetic_run(gain=0.4))["correction_gain"] == pytest.approx(0.4, rel=0.05)


def test_a_later_word_is_found_at_its_lag():
    figures = figures_of(*synthetic_run(lag=6), cycles=8)
    assert figures["lag"] == 6 and figures["restart"] == RESTART and figures["window"].start == START


def test_a_straying_word_shows_its_spread():
    stray = np.zeros(23)
    stray[START + 5] = 0.03
    spread_s = figures_of(*synthetic_run(word_error=stray))["word_spread_s"]
    assert spread_s == pytest.approx(0.03 / (FCW * FREF_HZ), rel=0.05)


def test_a_failed_count_check_inside_the_window_is_a_count_error():
    # rows START + 2 + 1 and START + 2 + 10 hold the checks of the window's first and last cycles
    assert figures_of(*synthetic_run(failed_rows=[START + 3]))["count_errors"] == 1
    assert figures_of(*synthetic_run(failed_rows=[START + 12]))["count_errors"] == 1
    assert figures_of(*synthetic_run(failed_rows=[START + 2, START + 13]))["count_errors"] == 0


def test_a_buffer_still_settling_at_the_restart_fails():
    with pytest.raises(LoopError):
        figures_of(*synthetic_run(settling_s=10e-12))


def test_a_noisy_buffer_delay_does_not_read_as_settling():
    wave, log = synthetic_run()
    # 3 ps of scatter on every CKV edge, the restart's among them
    time = wave["time"]
    jitter = 3e-12 * np.sin(np.arange(time.size) * 0.37)
    wave["v(xtop.ckv)"] = np.interp(time - jitter, time, wave["v(xtop.ckv)"])
    figures_of(wave, log)


def test_a_step_too_early_or_a_short_run_fails():
    wave, log = synthetic_run()
    with pytest.raises(LoopError):
        figures_of(wave, log, step_at=START + 1)
    with pytest.raises(LoopError):
        figures_of(wave, log, cycles=15)
    # the count checks of the last cycles are cut off
    short = {name: values[:-4] for name, values in log.items()}
    with pytest.raises(LoopError):
        figures_of(wave, short)


def test_a_log_without_a_restart_or_a_valid_word_fails():
    wave, log = synthetic_run()
    with pytest.raises(LoopError):
        figures_of(wave, log | {"restart": np.zeros_like(log["restart"])})
    with pytest.raises(LoopError):
        figures_of(wave, log | {"held": np.ones_like(log["held"])})


# ----------------------------------------------------------------------------
#  Power
# ----------------------------------------------------------------------------

def test_supply_power_of_known_currents():
    time = np.linspace(0, 20e-9, 2001)
    wave = {"time": time}
    for index, domain in enumerate(loop.DOMAINS):
        wave[f"v{domain}#branch"] = -1e-3 * (index + 1) * (1 + 0.5 * np.sin(2 * np.pi * time / 10e-9))
    power = loop.supply_power(wave, VDD, 0.0, 20e-9)
    assert power["dco"] == pytest.approx(1.8, rel=1e-3)
    assert power["code"] == pytest.approx(1.8 * len(loop.DOMAINS), rel=1e-3)


# ----------------------------------------------------------------------------
#  Preset search
# ----------------------------------------------------------------------------

def fake_oscillator(monkeypatch, shift_hz, wobble_hz=0.0):
    """The oscillator deck's bands 1 MHz apart and 180 kHz a cell; the whole deck shifted by shift_hz, and by
    wobble_hz more at each further setting checked."""
    def deck_hz(acq, cells):
        return 2.0e9 + (32 - acq) * 1e6 - (cells - 8) * 180e3
    checks = []

    def check(setup, pvt, acq, cells):
        checks.append((acq, cells))
        return deck_hz(acq, cells) + shift_hz + wobble_hz * len(checks), 20.0, 26.0
    monkeypatch.setattr(loop, "coarse_codes", lambda setup, target: (11, 30))
    monkeypatch.setattr(loop, "fine_sweep", lambda setup, pvt, acq: {
        "pvt": pvt, "trk_hz": 180e3, "centres_hz": {code: deck_hz(code, 8) for code in range(acq - 2, acq + 3)}})
    monkeypatch.setattr(loop, "check_deck", check)
    return checks


def test_presets_follow_the_whole_deck(monkeypatch):
    checks = fake_oscillator(monkeypatch, shift_hz=1.07e6)
    target = 2.0021e9
    presets = loop.find_presets({}, target)
    assert len(checks) == 2 and checks[0] != checks[1]
    assert presets["deck_shift_hz"] == pytest.approx(1.07e6)
    found = 2.0e9 + (32 - presets["acq"]) * 1e6 - (presets["cells"] - 8) * 180e3 + 1.07e6
    assert found == pytest.approx(target, abs=1.0)


def test_presets_fail_when_the_deck_keeps_missing(monkeypatch):
    checks = fake_oscillator(monkeypatch, shift_hz=1.07e6, wobble_hz=400e3)
    with pytest.raises(LoopError):
        loop.find_presets({}, 2.0014e9)
    assert len(checks) <= loop.PRESET_CHECKS
