#!/usr/bin/env python3
# ============================================================================
#  settle.py              Settling run on fitted oscillator and dividers
# ============================================================================

import argparse
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import loopwave  # noqa: E402
from measure import MeasureError, crossings, print_figure, read_wrdata  # noqa: E402

TRACK_CYCLES   = 40
SETTLE_WINDOW  = 10
STEP_S         = 50e-12
PUSH_V         = 0.05
STAND_INS      = ["dco_fit", "div_cml_fit", "div_out_fit", "counter_fit"]

# A count of about 20 CKV edges a reference cycle leaves bits 0 and 1 still for most captures, so bit 2,
# which toggles at nearly every capture, is read beside them.
CAPTURED_BITS  = {"cap_rise": ["count_rise0", "count_rise1", "count_rise2"], "cap_fall": ["count_fall0", "count_fall2"]}


# ----------------------------------------------------------------------------
#  Fitting the stand-ins
# ----------------------------------------------------------------------------
# The interface is a dict of fitted parameters:
#   dco      base, per_pvt, per_acq, per_cell (1/f^2 in s^2 against the codes),
#            push_hz_per_v, swing_v
#   div_cml  rise_s, fall_s, edge_s (tank rising zero crossing to ckv2)
#   div_out  rise_s, fall_s, edge_s (CKV rising edge to clk1g)
#   counter  count_s (ckv2 rising edge to the count bits), capture_s
#            (strobe rising edge to the captured word), edge_s

def delays_after(causes, effects, longest):
    """Delay of each effect edge from the latest cause edge before it, for those within longest."""
    causes, effects = np.asarray(causes, float), np.asarray(effects, float)
    index = np.searchsorted(causes, effects) - 1
    found = index >= 0
    delay = effects[found] - causes[index[found]]
    return delay[delay < longest]


def mean_delay(name, causes, effects, longest):
    delay = delays_after(causes, effects, longest)
    if delay.size < 4:
        raise loop.LoopError(f"{name}: {delay.size} edges follow their cause within {longest * 1e12:.0f} ps")
    if np.ptp(delay) > 0.25 * longest:
        raise loop.LoopError(f"{name}: delays spread from {delay.min() * 1e12:.0f} to {delay.max() * 1e12:.0f} ps")
    return float(np.mean(delay))


def edge_time(time, values, vdd, least=4):
    """Mean 10% to 90% time of the rising edges of one or more logic signals."""
    times = []
    for value in values:
        low = crossings(time, value, 0.1 * vdd, "rise")
        high = crossings(time, value, 0.9 * vdd, "rise")
        times.append(delays_after(low, high, 200e-12))
    times = np.concatenate(times)
    if times.size < least:
        raise loop.LoopError(f"{times.size} clean rising edges are too few for an edge time")
    return float(np.mean(times))


def transitions(time, value, vdd):
    return np.sort(np.concatenate([crossings(time, value, vdd / 2, "rise"), crossings(time, value, vdd / 2, "fall")]))


def capture_delay(wave, vdd, period_s):
    """Strobe to captured word, over every bit that changed at a strobe."""
    time = wave["time"]
    delays = []
    for strobe, bits in CAPTURED_BITS.items():
        edges = crossings(time, wave[f"v({strobe})"], vdd / 2, "rise")
        for bit in bits:
            delays.append(delays_after(edges, transitions(time, wave[f"v({bit})"], vdd), 2 * period_s))
    delay = np.concatenate(delays)
    if delay.size < 4 or np.ptp(delay) > 0.5 * period_s:
        raise loop.LoopError(f"counter capture: {delay.size} captured bits changed, delays not in agreement")
    return float(np.mean(delay))


def fit_dividers(wave, vdd, start_s, stop_s, period_s):
    """Divider and counter delays from the oscillator deck's waveform between two times; the capture delay
    from every strobe of the run."""
    capture_s = capture_delay(wave, vdd, period_s)
    inside = (wave["time"] >= start_s) & (wave["time"] <= stop_s)
    part = {name: values[inside] for name, values in wave.items()}
    time = part["time"]
    tank = crossings(time, part["v(outp)"] - part["v(outn)"], 0.0, "rise")
    ckv = crossings(time, part["v(ckv)"], vdd / 2, "rise")
    ckv2_rise = crossings(time, part["v(ckv2)"], vdd / 2, "rise")
    ckv2_fall = crossings(time, part["v(ckv2)"], vdd / 2, "fall")
    clk1g_rise = crossings(time, part["v(clk1g)"], vdd / 2, "rise")
    clk1g_fall = crossings(time, part["v(clk1g)"], vdd / 2, "fall")
    return {
        "div_cml": {"rise_s": mean_delay("div_cml rise", tank, ckv2_rise, period_s),
                    "fall_s": mean_delay("div_cml fall", tank, ckv2_fall, period_s),
                    "edge_s": edge_time(time, [part["v(ckv2)"]], vdd)},
        "div_out": {"rise_s": mean_delay("div_out rise", ckv, clk1g_rise, period_s),
                    "fall_s": mean_delay("div_out fall", ckv, clk1g_fall, period_s),
                    "edge_s": edge_time(time, [part["v(clk1g)"]], vdd)},
        "counter": {"count_s": mean_delay("counter bit", ckv2_rise, transitions(time, part["v(xcnt.cnt0)"], vdd),
                                          period_s),
                    "capture_s": capture_s,
                    "edge_s": edge_time(wave["time"], [wave[f"v({bit})"] for bits in CAPTURED_BITS.values()
                                                       for bit in bits], vdd, 2)},
    }


def fit_oscillator(settings, found_hz, push_hz_per_v, swing_v, per_pvt):
    """1/f^2 against acquisition code and tracking cells at one PVT code, with the PVT slope of the coarse
    sweep."""
    pvt = {setting[0] for setting in settings}
    if len(pvt) != 1:
        raise loop.LoopError("the fine sweep must hold one PVT code")
    design = np.array([[1.0, acq, cells] for _, acq, cells in settings])
    base, per_acq, per_cell = np.linalg.lstsq(design, 1 / np.asarray(found_hz) ** 2, rcond=None)[0]
    if per_acq <= 0 or per_cell <= 0:
        raise loop.LoopError("a bank raises the frequency as its code rises")
    return {"base": float(base - per_pvt * pvt.pop()), "per_pvt": float(per_pvt), "per_acq": float(per_acq),
            "per_cell": float(per_cell), "push_hz_per_v": float(push_hz_per_v), "swing_v": float(swing_v)}


def oscillator_hz(dco, pvt, acq, cells, vdd_shift=0.0):
    return 1 / np.sqrt(dco["base"] + dco["per_pvt"] * pvt + dco["per_acq"] * acq + dco["per_cell"] * cells) \
        + dco["push_hz_per_v"] * vdd_shift


def measure_blocks(setup, target_hz):
    """Fitted parameters of the stand-ins, and the codes near the target, from the oscillator deck."""
    settings = [(0, 32, 8), (31, 32, 8), (16, 0, 8), (16, 63, 8), (16, 32, 8)]
    coarse_hz, _ = loop.sweep(setup, settings, 4e-9, "sweep_coarse")
    _, per_pvt, _ = loop.inverse_square_fit(settings, coarse_hz)
    pvt, acq = loop.coarse_codes_from(settings, coarse_hz, target_hz)

    fine = [(pvt, acq, 4), (pvt, acq, 12), (pvt, acq, 8), (pvt, acq - 2, 8), (pvt, acq + 2, 8), (pvt, acq, 8)]
    window_s = 8e-9
    found_hz, wave = loop.sweep(setup, fine, window_s, "sweep_fine", push_v=PUSH_V)
    push = (found_hz[-1] - found_hz[2]) / PUSH_V

    # amplitude and delays in the window at the centre codes, after it settles
    start = loop.SWEEP_LEAD_S + 2 * window_s
    inside = (wave["time"] > start + 0.4 * window_s) & (wave["time"] < start + window_s)
    swing = 0.5 * np.ptp((wave["v(outp)"] - wave["v(outn)"])[inside]) / 2
    dco = fit_oscillator(fine[:-1], found_hz[:-1], push, swing, per_pvt)
    fitted = {"dco": dco}
    fitted |= fit_dividers(wave, setup["vdd"], start + 0.4 * window_s, start + window_s, 1 / found_hz[2])
    return fitted, pvt


def standin_presets(dco, pvt, target_hz):
    """Acquisition code and fractional tracking cells that put the fitted oscillator on the target."""
    best = None
    for acq in range(64):
        cells = (1 / target_hz ** 2 - dco["base"] - dco["per_pvt"] * pvt - dco["per_acq"] * acq) / dco["per_cell"]
        if best is None or abs(cells - loop.TRACK_CENTRE) < abs(best[1] - loop.TRACK_CENTRE):
            best = (acq, cells)
    acq, cells = best
    if not 2.0 <= cells <= 14.0:
        raise loop.LoopError(f"the fitted oscillator reaches the target only at {cells:.2f} tracking cells")
    return acq, cells


def standin_params(fitted, max_step_s, stop_s):
    dco, cml, out, counter = fitted["dco"], fitted["div_cml"], fitted["div_out"], fitted["counter"]

    # The bridges add their edge's half and a picosecond of compare delay.
    def digital(delay, edge):
        return max(delay - edge / 2 - 1e-12, 1e-12)

    return {"max_step": max_step_s, "stop": stop_s,
            "base": dco["base"], "per_pvt": dco["per_pvt"], "per_acq": dco["per_acq"], "per_cell": dco["per_cell"],
            "push": dco["push_hz_per_v"], "swing": dco["swing_v"],
            "cml_rise": digital(cml["rise_s"], cml["edge_s"]), "cml_fall": digital(cml["fall_s"], cml["edge_s"]),
            "cml_edge": cml["edge_s"],
            "div_rise": digital(out["rise_s"], out["edge_s"]), "div_fall": digital(out["fall_s"], out["edge_s"]),
            "div_edge": out["edge_s"],
            "count_delay": digital(counter["count_s"], 0.0), "capture_delay": digital(counter["capture_s"],
                                                                                     counter["edge_s"]),
            "count_edge": counter["edge_s"]}


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def write_tdc(setup):
    ports = loop.subckt_ports(setup["tdc_netlist"], "tdc")
    nodes = ["0" if port == "vss" else "vdd_tdc" if port == "vdd" else port for port in ports]
    lines = ["xtdc " + " ".join(nodes) + " tdc", "", "* logic inputs, standard-cell gate loads"]
    lines += [f"cg_{port} {port} 0 2f" for port in setup["top_ports"]
              if port.startswith("q") and port[1:].isdigit() or port.startswith("count_")]
    (setup["folder"] / "settle_tdc.sp").write_text("\n".join(lines) + "\n")


def check_tdc(setup, params, pvt, acq, cells):
    """The settling deck with the codes held for a few conversions, for the TDC's high and low times."""
    folder = setup["folder"]
    held = loop.code_levels(pvt, acq, int(round(cells))) | {"arm": 1, "en": 1}
    (folder / "settle_logic.sp").write_text(loop.logic_held(setup["top_ports"], held))
    edges, stop = loop.check_timing()
    (folder / "settle_fref.sp").write_text(loop.fref_source(edges))
    loop.write_params(folder, "settle", params | {"stop": stop})
    levels = loop.levels_of(setup["top_ports"])
    deck = loop.with_tdc_levels((ROOT / "benches/settle.sp").read_text(), setup["top_ports"], "settle.txt")
    (folder / "settle_check.sp").write_text(deck)
    loop.ngspice(folder, folder / "settle_check.sp", "settle_check")
    wave = read_wrdata(folder / "settle.txt")
    tank = loop.tank_edges(wave, "")
    found_hz = loop.settled_frequency(tank, loop.CHECK_FROM_S, loop.CHECK_STOP_S)
    high, low = loop.tdc_times(wave, loop.fref_edges(wave, setup["vdd"]), setup["vdd"], levels)
    return found_hz, high, low


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def run(setup, fitted=None, cycles=TRACK_CYCLES, max_step_s=25e-12, save_tdc=False):
    """The settling run. fitted, where given, is the dict of stand-in parameters from another bench's
    block measurements; else the blocks are measured here. save_tdc keeps every TDC level of the closed
    run."""
    started = time.time()
    target_hz = loop.FCW * loop.FREF_HZ
    alpha, rho = loop.design_coefficients()
    loop.compile_logic(setup["folder"])
    loop.write_corner(setup, "loop")
    loop.bias_start(setup)
    standins = [ROOT / "behavioural" / f"{name}.sp" for name in STAND_INS]
    loop.write_corner(setup, "settle", standins)
    write_tdc(setup)

    pvt = None
    if fitted is None:
        fitted, pvt = measure_blocks(setup, target_hz)
    else:
        pvt = int(np.clip(np.round((1 / target_hz ** 2 - fitted["dco"]["base"] - 32 * fitted["dco"]["per_acq"]
                                    - 8 * fitted["dco"]["per_cell"]) / fitted["dco"]["per_pvt"]), 0, 31))
    acq, cells = standin_presets(fitted["dco"], pvt, target_hz)
    for block, values in fitted.items():
        for name, value in values.items():
            print_figure(f"fit_{block}_{name}", value)

    edges, step_at = loop.reference_edges(STEP_S, cycles)
    params = standin_params(fitted, max_step_s, edges[-1] + 2e-9)
    found_hz, high, low = check_tdc(setup, params, pvt, acq, cells)
    expected_hz = oscillator_hz(fitted["dco"], pvt, acq, int(round(cells)))
    if abs(found_hz - expected_hz) > loop.START_WINDOW_HZ:
        raise loop.LoopError(f"the fitted oscillator runs {(found_hz - expected_hz) / 1e3:+.0f} kHz from its fit")
    presets = {"pvt": pvt, "acq": acq, "cells": cells, "tdc_high": high, "tdc_low": low}
    print_figure("preset_pvt", pvt)
    print_figure("preset_acq", acq)
    print_figure("preset_cells", cells)
    print_figure("tdc_period_steps", high + low)
    print(f"settle: measurements and check, {(time.time() - started) / 60:.1f} minutes", file=sys.stderr)

    wave = loop.run_loop(setup, presets, edges, deck=ROOT / "benches/settle.sp", prefix="settle",
                         params=params | {"max_step": max_step_s}, save_tdc=save_tdc)
    log = loop.read_cosim_log(setup["folder"] / "cosim.log")
    figures = loop.loop_figures(wave, log, setup["vdd"], step_at, cycles, alpha, rho, loop.CODE_LATENCY,
                                tank_prefix="")
    setup["tdc_period_steps"] = high + low
    return figures, step_at


def bench(setup, fitted=None, cycles=TRACK_CYCLES, save_tdc=False):
    """The whole bench on a setup; fitted and save_tdc as in run."""
    setup.setdefault("tdc_netlist", ROOT / "spice/tdc.sp")
    figures, step_at = run(setup, fitted, cycles, save_tdc=save_tdc)
    failures = loop.report_figures(setup, step_at, figures, SETTLE_WINDOW)
    print_figure("cpu_minutes", loop.cpu_minutes())
    if failures:
        raise loop.LoopError("; ".join(failures))


def main():
    parser = argparse.ArgumentParser(description="Settling run on fitted stand-ins.")
    parser.add_argument("--cycles", type=int, default=TRACK_CYCLES)
    parser.add_argument("--save-tdc", action="store_true", help="keep every TDC level of the closed run")
    args = parser.parse_args()
    bench(loop.setup_from_environment(), cycles=args.cycles, save_tdc=args.save_tdc)


if __name__ == "__main__":
    try:
        main()
    except (loop.LoopError, MeasureError, loopwave.WaveError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
