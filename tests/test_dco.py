# ============================================================================
#  test_dco.py            Tests of the oscillator bench figures
# ============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402
from measure import MeasureError  # noqa: E402

F_TOP = 2.2e9
PVT_HZ = 10e6
ACQ_HZ = 1e6
TRK_HZ = 0.2e6
VDD = 1.8
SAMPLE_S = 5e-12
SETTLE_EDGES = tuple(start for start, _, code, steps in dco.timeline() if steps == 0 and code == dco.SETTLE_HIGH)
SETTLE_EDGES += (dco.timeline()[[row[0] for row in dco.timeline()].index(SETTLE_EDGES[0]) + 1][0],)
BOTH_STEPS = dco.SCHEDULE + ((*dco.SETTLE_LOW, 25, 0),)


def linear(code):
    pvt, acq, trk = code
    return F_TOP - pvt * PVT_HZ - acq * ACQ_HZ - trk * TRK_HZ


def waveform(frequency=linear, schedule=dco.SCHEDULE, pushing_hz_per_v=(12e6, 12e6), settling=((1e6, 1e-9), (-1e6, 1e-9)),
             hold_error_hz=3e6, junctions=None):
    """A bench waveform that holds each code of the schedule in turn.

    Each hold starts hold_error_hz off until 0.3 ns before its measuring window, except at the two settling edges, where the offset
    decays as amplitude * exp(-t / tau). A supply step moves the frequency by the pushing (up, down) of its
    direction, along its ramp."""
    rows = dco.timeline(schedule)
    time = np.arange(int(round(rows[-1][1] * 1e-9 / SAMPLE_S))) * SAMPLE_S
    hertz = np.empty_like(time)
    supply = np.full_like(time, VDD)
    columns = {name: np.empty_like(time) for name in ("pvt", "acq", "trk")}
    volts, pushed = 0.0, 0.0
    for start, stop, code, steps in rows:
        span = (time >= start * 1e-9) & (time < stop * 1e-9)
        since = time[span] - start * 1e-9
        target = steps * dco.SUPPLY_STEP_V
        ramp = np.clip(since / (dco.SUPPLY_EDGE_NS * 1e-9), 0, 1)
        slope = pushing_hz_per_v[0] if target > volts else pushing_hz_per_v[1]
        supply[span] = VDD + volts + (target - volts) * ramp
        hertz[span] = frequency(code) + pushed + slope * (target - volts) * ramp
        if start in SETTLE_EDGES:
            amplitude, tau = settling[SETTLE_EDGES.index(start)]
            hertz[span] += amplitude * np.exp(-since / tau)
        elif target == volts:
            hertz[span] += np.where(since < (stop - start) * 1e-9 - dco.WINDOW_S - 0.3e-9, hold_error_hz, 0)
        pushed += slope * (target - volts)
        volts = target
        for name, value in zip(("pvt", "acq", "trk"), code):
            columns[name][span] = value
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(hertz[:-1]) * SAMPLE_S))
    wave = {"time": time, "v(outp)": VDD + 0.4 * np.sin(phase), "v(outn)": VDD - 0.4 * np.sin(phase),
            "v(vdd)": supply, **columns}
    for column in dco.JUNCTION_COLUMNS:
        wave[column] = np.full_like(time, -1e-12)
    for column, amps, at_s in junctions or ():
        wave[column][int(round(at_s / SAMPLE_S))] = amps
    return wave


@pytest.fixture(scope="module")
def plain():
    return waveform()


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

def test_linear_banks(plain):
    result = dco.figures(plain)
    assert result["f_high_ghz"] == pytest.approx(2.2, rel=1e-5)
    assert result["f_low_ghz"] == pytest.approx((F_TOP - 31 * PVT_HZ - 63 * ACQ_HZ - 16 * TRK_HZ) / 1e9, rel=1e-5)
    assert result["pvt_overlap_pct"] == pytest.approx((63 * ACQ_HZ + 16 * TRK_HZ - PVT_HZ) / PVT_HZ * 100, rel=1e-3)
    assert result["acq_overlap_pct"] == pytest.approx((16 * TRK_HZ - ACQ_HZ) / ACQ_HZ * 100, rel=1e-3)
    assert result["acq_step_max_trk"] == pytest.approx(5.0, rel=1e-3)
    assert result["acq_step_min_trk"] == pytest.approx(5.0, rel=1e-3)
    assert result["trk_step_khz"] == pytest.approx(200, rel=1e-3)
    assert result["acq_step_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert result["pvt_step_mhz"] == pytest.approx(10.0, rel=1e-4)


def test_pushing(plain):
    result = dco.figures(plain)
    assert result["pushing_mhz_per_v"] == pytest.approx(12.0, rel=2e-3)
    assert result["pushing_up_mhz_per_v"] == pytest.approx(12.0, rel=2e-3)
    assert "pushing_down_mhz_per_v" not in result


def test_pushing_of_falling_frequency():
    result = dco.figures(waveform(pushing_hz_per_v=(-9e6, -9e6)))
    assert result["pushing_mhz_per_v"] == pytest.approx(9.0, rel=2e-3)
    assert result["pushing_up_mhz_per_v"] == pytest.approx(-9.0, rel=2e-3)


@pytest.mark.parametrize("up, down", [(7e6, 14e6), (14e6, 7e6)])
def test_larger_pushing_step(up, down):
    result = dco.figures(waveform(schedule=BOTH_STEPS, pushing_hz_per_v=(up, down)))
    assert result["pushing_mhz_per_v"] == pytest.approx(14.0, rel=2e-3)
    assert result["pushing_up_mhz_per_v"] == pytest.approx(up / 1e6, rel=2e-3)
    assert result["pushing_down_mhz_per_v"] == pytest.approx(down / 1e6, rel=2e-3)


def settled_ns(tau):
    """Time for a 1 MHz step to decay into the band, and the window smear and cycle grid that may follow it."""
    first = tau * math.log(1e6 / (dco.SETTLE_BAND * TRK_HZ)) * 1e9
    return first, first + 0.8


def test_settling_time(plain):
    first, last = settled_ns(1e-9)
    assert first <= dco.figures(plain)["settle_ns"] <= last


@pytest.mark.parametrize("settling", [((1e6, 1.5e-9), (-1e6, 0.75e-9)), ((1e6, 0.75e-9), (-1e6, 1.5e-9))])
def test_slower_settling_edge(settling):
    times = dco.settle_times(waveform(settling=settling), dco.SETTLE_BAND * TRK_HZ)
    for measured, (_, tau) in zip(times, settling):
        first, last = settled_ns(tau)
        assert first <= measured * 1e9 <= last
    first, last = settled_ns(1.5e-9)
    assert first <= dco.figures(waveform(settling=settling))["settle_ns"] <= last


def test_transition_codes_are_ignored():
    schedule = list(dco.SCHEDULE)
    schedule.insert(3, (5, 5, 5, 1, 0))
    assert dco.figures(waveform(schedule=schedule))["pvt_step_mhz"] == pytest.approx(10.0, rel=1e-4)


# ----------------------------------------------------------------------------
#  Switch junctions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("jpvt", "jacq"), ("jacq", "jpvt")])
def test_largest_junction_current(order):
    wave = waveform(junctions=[(order[0], 0.8e-6, 100e-9), (order[1], 0.3e-6, 200e-9), ("jtrk", 0.1e-6, 300e-9)])
    current, bank, when = dco.junction_current(wave)
    assert current == pytest.approx(0.8e-6)
    assert bank == dco.JUNCTION_COLUMNS[order[0]]
    assert when == pytest.approx(100e-9, abs=SAMPLE_S)
    assert dco.figures(wave)["junction_current_ua"] == pytest.approx(0.8)


def test_reverse_junctions_carry_no_forward_current(plain):
    assert dco.figures(plain)["junction_current_ua"] == 0.0


def test_garbled_junction_column():
    wave = waveform()
    wave["jtrk"][10] = np.nan
    with pytest.raises(MeasureError, match="not numbers"):
        dco.figures(wave)


def test_missing_junction_column():
    wave = waveform()
    del wave["jacq"]
    with pytest.raises(MeasureError, match="no column jacq"):
        dco.figures(wave)


# ----------------------------------------------------------------------------
#  Worst pair, in either order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("carry", [1, 31])
def test_largest_acquisition_carry(carry):
    def frequency(code):
        pvt, acq, trk = code
        return linear(code) - (0.4 * ACQ_HZ if pvt == 16 and acq > carry and trk != dco.TRK_HALF else 0)
    result = dco.figures(waveform(frequency))
    assert result["acq_step_max_trk"] == pytest.approx(7.0, rel=1e-3)
    assert result["acq_step_min_trk"] == pytest.approx(5.0, rel=1e-3)
    assert result["acq_overlap_pct"] == pytest.approx((16 * TRK_HZ - 1.4 * ACQ_HZ) / (1.4 * ACQ_HZ) * 100, rel=1e-3)


@pytest.mark.parametrize("carry", [3, 62])
def test_smallest_acquisition_step(carry):
    def frequency(code):
        pvt, acq, trk = code
        return linear(code) + (0.4 * ACQ_HZ if pvt == 16 and acq > carry and trk != dco.TRK_HALF else 0)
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

def without(code):
    return tuple(row for row in dco.SCHEDULE if row[:3] != code)


def test_missing_code():
    with pytest.raises(MeasureError, match="never held"):
        dco.figures(waveform(schedule=without((16, 32, 0))))


def test_code_held_twice():
    with pytest.raises(MeasureError, match="twice"):
        dco.figures(waveform(schedule=dco.SCHEDULE + ((0, 0, 0, 8, 0),)))


def test_bank_that_raises_the_frequency():
    def frequency(code):
        return linear(code) + (2 * ACQ_HZ if code == (16, 8, 0) else 0)
    with pytest.raises(MeasureError, match="does not fall"):
        dco.figures(waveform(frequency))


def test_missing_settling_code():
    with pytest.raises(MeasureError, match="settling test"):
        dco.figures(waveform(schedule=without(dco.SETTLE_HIGH)))


def test_missing_supply_step():
    schedule = tuple(row[:4] + (0,) for row in dco.SCHEDULE)
    with pytest.raises(MeasureError, match="no supply step"):
        dco.figures(waveform(schedule=schedule))


def test_supply_off_the_step_grid():
    wave = waveform()
    wave["v(vdd)"] = np.where(wave["v(vdd)"] > VDD + 0.01, VDD + 0.03, wave["v(vdd)"])
    with pytest.raises(MeasureError, match="not a whole step"):
        dco.figures(wave)


def test_garbled_code_column():
    wave = waveform()
    wave["acq"][100] = 2.5
    with pytest.raises(MeasureError, match="whole numbers"):
        dco.figures(wave)


def test_missing_column():
    wave = waveform()
    del wave["v(vdd)"]
    with pytest.raises(MeasureError, match="no column"):
        dco.figures(wave)


def test_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such waveform file"):
        dco.main(["dco.py"])


def test_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "wave.txt").write_text("time v(outp) v(outn) v(vdd) pvt acq trk jpvt jacq jtrk\n0 1.8 1.8 1.8 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        dco.main(["dco.py"])


# ----------------------------------------------------------------------------
#  The deck and its readout
# ----------------------------------------------------------------------------

def test_deck_sources_follow_the_schedule():
    deck = (ROOT / "benches" / "dco.sp").read_text()
    for line in dco.sources():
        assert line in deck.split("\n")
    assert re.search(rf"^tran 2\.5p {dco.stop_ns():g}n 0 2\.5p$", deck, re.M)


def junction_readout(tmp_path, temp, nfet_bias, pfet_bias):
    lib = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = (ROOT / "tests/cases/dco_junction.sp").read_text()
    deck = deck.replace("PDK_LIB", str(lib)).replace("TEMP", str(temp))
    deck = deck.replace("NBIAS", str(-nfet_bias)).replace("PBIAS", str(1.8 + pfet_bias))
    (tmp_path / "junction.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "junction.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    values = dict(re.findall(r"^(\w+_ib[ds])\s*=\s*(\S+)", run.stdout, re.M))
    assert len(values) == 4, run.stdout[-2000:] + run.stderr[-2000:]
    return {name: float(value) for name, value in values.items()}


def diode(volts, temp, area_um2, perimeter_um, width_um, jss, jsws, njs, xtis, m=1):
    """Forward current of a BSIM4 source or drain junction (diomod 1, tempmod 0, permod 1, tnom 30 C)."""
    boltzmann = 8.617333e-5
    kelvin, nominal = temp + 273.15, 303.15

    def gap(t):
        return 1.16 - 7.02e-4 * t * t / (t + 1108)

    scale = math.exp((gap(nominal) / (boltzmann * nominal) - gap(kelvin) / (boltzmann * kelvin)
                      + xtis * math.log(kelvin / nominal)) / njs)
    saturation = m * (area_um2 * 1e-12 * jss + (perimeter_um - width_um) * 1e-6 * jsws) * scale
    return saturation * (math.exp(volts / (njs * boltzmann * kelvin)) - 1)


@pytest.mark.parametrize("temp, bias", [(27, 0.5), (125, 0.3)])
def test_junction_readout_at_a_known_bias(tmp_path, temp, bias):
    values = junction_readout(tmp_path, temp, bias, bias)
    nfet = diode(bias, temp, 4.949, 38.77, 32, jss=2.75e-3, jsws=6e-10, njs=1.2928, xtis=2, m=2)
    pfet = diode(bias, temp, 1.16, 9.16, 8, jss=2.1483e-5, jsws=8.04e-10, njs=1.3632, xtis=5.2)
    assert values["nfet_ibd"] == pytest.approx(nfet, rel=0.03)
    assert values["pfet_ibd"] == pytest.approx(pfet, rel=0.03)
    assert abs(values["nfet_ibs"]) < 1e-3 * nfet
    assert abs(values["pfet_ibs"]) < 1e-3 * pfet


def test_reverse_junction_readout_is_negative(tmp_path):
    values = junction_readout(tmp_path, 125, -0.5, -0.5)
    assert values["nfet_ibd"] < 0 and values["pfet_ibd"] < 0
