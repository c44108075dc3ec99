#!/usr/bin/env python3
# ============================================================================
#  knipl.py               Block measurements, loop model and noise estimate
# ============================================================================

import json
import math
import os
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cases, decks, fit, noise, noise_decks, noise_loop, report  # noqa: E402
from model.waveform import ModelError, read_wrdata  # noqa: E402

CKV_PERIOD_S = 1 / (20 * cases.FREF_HZ)
DVDD = 0.05

# oscillator run: a lead for start-up, then one hold a setting, frequencies from the last part of each hold
LEAD_S = 20e-9
HOLD_S = 10e-9
MEASURE_S = 3e-9
DRIVER_EDGE_S = 25e-12

# retimer runs: FREF slots five CKV periods apart, the first two left to settle, 25 edges across a period,
# then 2 ps steps within 12 ps of each decision point
RETIMER_FIRST_S = 4e-9
RETIMER_SLOT_PERIODS = 5
RETIMER_SETTLE = 2
RETIMER_COARSE = 25
RETIMER_SPAN_S = 12e-12
RETIMER_FINE_S = 2e-12

COUNTER_FIRST_S = 1e-9

# jitter is integrated on this grid, on which the fitted loop is evaluated
LOOP_GRID_HZ = np.logspace(math.log10(noise.JITTER_FROM_HZ), math.log10(noise.JITTER_TO_HZ), noise.GRID_POINTS)
# the fitted loop must follow every measured tone within this much of |H| = 1
LOOP_FIT_MAX = 0.1


class Clock:
    """CPU seconds of this process and its children, by part."""

    def __init__(self):
        self.parts = {}

    @staticmethod
    def now():
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return time.process_time() + children.ru_utime + children.ru_stime

    def part(self, name, started):
        self.parts[name] = self.parts.get(name, 0.0) + self.now() - started


def setup_from_environment():
    try:
        setup = {"folder": pathlib.Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
                 "netlist": os.environ["SIGNOFF_NETLIST"], "corner": os.environ["SIGNOFF_CORNER"],
                 "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise ModelError(f"run under signoff: {missing} is not set") from None
    setup["folder"].mkdir(parents=True, exist_ok=True)
    return setup


# ----------------------------------------------------------------------------
#  Block measurements
# ----------------------------------------------------------------------------

def setting_starts(schedule):
    return [0.0] + [LEAD_S + (index - 1) * HOLD_S for index in range(1, len(schedule))]


def measure_oscillator(runner, tank=True):
    schedule = fit.settings_schedule()
    starts = setting_starts(schedule)
    raised = [index for index, step in enumerate(schedule) if step[3]]
    parameters = {"lead": LEAD_S, "hold": HOLD_S, "settings": len(schedule), "dvdd": DVDD,
                  "push_time": starts[raised[0]], "push_hold": len(raised) * HOLD_S}
    folder = runner.run("model_dco.sp", "dco", parameters,
                        files={"model_codes.sp": decks.stepped_codes(schedule, starts, DRIVER_EDGE_S)})
    wave = read_wrdata(folder / "dco.txt")
    result = fit.oscillator(wave, schedule, LEAD_S, HOLD_S, MEASURE_S, DVDD, DRIVER_EDGE_S)

    if not tank:
        return result, None
    return result, noise_decks.analyse_oscillator(wave, LEAD_S, fit.cell_changes(schedule, starts))


def other_temperature(temp):
    """The second temperature of the coefficient: the far end of the range from the corner's own."""
    return 125.0 if temp < 40 else -40.0


def measure_temperature(runner, temp):
    schedule = fit.temperature_schedule()
    other = other_temperature(temp)
    parameters = {"lead": LEAD_S, "hold": HOLD_S, "settings": len(schedule), "dvdd": 0.0, "push_time": 1.0,
                  "push_hold": HOLD_S}
    files = {"model_codes.sp": decks.stepped_codes(schedule, setting_starts(schedule), DRIVER_EDGE_S)}
    folder = runner.run("model_dco.sp", "dco_temperature", parameters, files=files, temp=other)
    result = fit.temperature(read_wrdata(folder / "dco.txt"), schedule, LEAD_S, HOLD_S, MEASURE_S)
    result["temp"] = other
    return result


def measure_tdc(runner, setup, frequency_hz):
    """One TDC conversion on the running oscillator, which gives both the model's TDC thresholds and the
    kickback, the TDC's reference-rate current and the estimate's TDC step."""
    instance, outputs = noise_decks.tdc_instance(setup["netlist"])
    files = {"kickback_tdc.sp": instance, "model_codes.sp": decks.held_codes(fit.BASE)}
    folder = runner.run("kickback.sp", "kickback",
                        {"fref_at": noise_decks.FREF_AT_S, "fref_period": noise_decks.tdc_fref_period(frequency_hz)},
                        {"tmax": noise_decks.KICKBACK_STEP_S,
                         "stop": max(noise_decks.KICKBACK_STOP_S, noise_decks.tdc_stop(frequency_hz))}, files)
    code = noise_decks.code_wave(read_wrdata(folder / "kickback_q.txt"), outputs)
    tdc = fit.tdc(code, len(outputs), noise_decks.TDC_READ_AFTER_S, setup["vdd"])
    kickback = noise_decks.analyse_kickback(noise_decks.read_wrdata(folder / "kickback.txt"))
    return tdc, kickback


def measure_retimer(runner):
    """Both decision points, first from FREF edges spread across a CKV period, then from edges placed
    closely around the points that the first run found."""
    slot = RETIMER_SLOT_PERIODS * CKV_PERIOD_S
    high = 2 * CKV_PERIOD_S
    coarse = [RETIMER_FIRST_S + k * slot + (k - RETIMER_SETTLE) * CKV_PERIOD_S / RETIMER_COARSE
              for k in range(RETIMER_SETTLE + RETIMER_COARSE)]
    parameters = {"period": CKV_PERIOD_S, "stop": coarse[-1] + slot}
    folder = runner.run("model_retimer.sp", "retimer_coarse", parameters,
                        files={"model_fref.sp": fit.fref_source(coarse, high)})
    wave = read_wrdata(folder / "retimer.txt")
    first = fit.retimer(wave)

    decisions = [("rise", first["decision_rise_s"]), ("fall", first["decision_fall_s"])]
    count = 2 * (2 * round(RETIMER_SPAN_S / RETIMER_FINE_S) + 1)
    slots = [RETIMER_FIRST_S + k * slot for k in range(RETIMER_SETTLE + count)]
    fine = slots[:RETIMER_SETTLE] + fit.retimer_fine_starts(wave, coarse, decisions, slots[RETIMER_SETTLE:],
                                                            RETIMER_SPAN_S, RETIMER_FINE_S)
    parameters["stop"] = fine[-1] + slot
    folder = runner.run("model_retimer.sp", "retimer", parameters,
                        files={"model_fref.sp": fit.fref_source(fine, high)})
    return fit.retimer(read_wrdata(folder / "retimer.txt"))


def measure_counter(runner):
    parameters = {"period": CKV_PERIOD_S, "first": COUNTER_FIRST_S}
    folder = runner.run("model_counter.sp", "counter", parameters)
    return fit.counter(read_wrdata(folder / "counter.txt"))


def cell_step_hz(oscillator):
    """Frequency step of one tracking cell at the base codes, from d f = -f^3 / 2 * d(1/f^2)."""
    return 0.5 * oscillator["frequency_base_hz"] ** 3 * oscillator["inverse_square_cell"]


def measure_blocks(setup, runner, temperature=True, tank=True):
    """The block runs at the corner fitted into the model's parameters, and the oscillator's tank and the
    TDC's kickback for the noise estimate. Without temperature the run at the range's far end is left out,
    and the temperature coefficient is None, which the model refuses once a case moves the temperature.
    Without tank the tank is not analysed."""
    oscillator, tank = measure_oscillator(runner, tank)
    warm = measure_temperature(runner, setup["temp"]) if temperature else None
    tdc, kickback = measure_tdc(runner, setup, oscillator["frequency_base_hz"])
    retimer = measure_retimer(runner)
    counter = measure_counter(runner)

    temperature_per_c = None
    if warm is not None:
        temperature_per_c = (warm["frequency_base_hz"] / oscillator["frequency_base_hz"] - 1) \
            / (warm["temp"] - setup["temp"])
    clocks = {key: value for key, value in oscillator.items() if key.startswith(("ckv", "clk1g"))}
    parameters = {
        "corner": setup["corner"],
        "oscillator": {"inverse_square_constant": oscillator["inverse_square_constant"],
                       "inverse_square_bits": oscillator["inverse_square_bits"],
                       "inverse_square_cell": oscillator["inverse_square_cell"],
                       "pushing_per_v": oscillator["pushing_per_v"], "temperature_per_c": temperature_per_c,
                       "vdd": setup["vdd"], "temp": setup["temp"],
                       "frequency_base_hz": oscillator["frequency_base_hz"]},
        "clocks": clocks,
        # A bank whose frequency overshoots as it settles reads an effective delay below zero, which a delay
        # can't carry, so such a change is applied at the driver's edge.
        "code_delays": {bank: max(0.0, oscillator[f"{name}_code_delay_s"])
                        for bank, name in (("pvt", "pvt"), ("acq", "acq"), ("cells", "trk"))},
        "tdc": tdc, "retimer": retimer, "counter": counter,
        "measured": {"frequencies_hz": oscillator["frequencies_hz"], "temperature": warm,
                     "pushing": oscillator["pushing"],
                     "code_delays_s": [oscillator[f"{bank}_code_delay_s"] for bank in ("pvt", "acq", "trk")]},
    }
    return parameters, {"oscillator": oscillator, "tank": tank, "tdc": tdc, "kickback": kickback}


def measure(setup, runner):
    """Every block measurement at the corner, fitted into the model's parameters, and the noise
    estimate's own runs on the same oscillator."""
    parameters, blocks = measure_blocks(setup, runner)
    oscillator = blocks["oscillator"]
    measured = noise.measure(runner.run, decks.held_codes(fit.BASE), blocks["tank"], blocks["kickback"],
                             blocks["tdc"]["step_s"], cell_step_hz(oscillator), oscillator["pushing"], setup["vdd"])
    return parameters, measured


def print_measurements(parameters):
    osc, tdc, retimer = parameters["oscillator"], parameters["tdc"], parameters["retimer"]
    bits = osc["inverse_square_bits"]
    base = osc["frequency_base_hz"]
    step = lambda coefficient: 0.5 * base ** 3 * coefficient  # noqa: E731
    pushing = parameters["measured"]["pushing"]
    report.figure("f_base_ghz", base / 1e9)
    report.figure("pvt_step_mhz", step(bits[0]) / 1e6)
    report.figure("acq_step_mhz", step(bits[5]) / 1e6)
    report.figure("trk_step_khz", step(osc["inverse_square_cell"]) / 1e3)
    report.figure("pushing_mhz_per_v", osc["pushing_per_v"] * base / 1e6)
    report.figure("pushing_fast_mhz_per_v", pushing["fast_hz_per_v"] / 1e6)
    report.figure("temperature_ppm_per_c", osc["temperature_per_c"] * 1e6)
    report.figure("tdc_step_ps", tdc["step_s"] * 1e12)
    report.figure("tdc_offset_ps", tdc["offset_rise_s"] * 1e12)
    report.figure("retimer_decision_ps", retimer["decision_rise_s"] * 1e12)
    report.figure("retimer_decision_after_tdc_zero", (retimer["decision_rise_s"] - tdc["offset_rise_s"])
                  / retimer["period_s"])
    for bank, value in zip(("pvt", "acq", "trk"), parameters["measured"]["code_delays_s"]):
        report.figure(f"{bank}_code_delay_ns", value * 1e9)
    report.figure("count_delay_ps", parameters["counter"]["count_delay_s"] * 1e12)


# ----------------------------------------------------------------------------
#  Noise estimate on the model's own loop
# ----------------------------------------------------------------------------

def loop_figures(loop):
    h = loop["transfer"]
    fitted = loop["fitted"]
    return {"loop_fit_alpha": fitted["alpha"], "loop_fit_rho": fitted["rho"], "loop_fit_latency": fitted["latency"],
            "loop_fit_land": fitted["land"], "loop_fit_deviation": loop["deviation"],
            "loop_fit_bandwidth_mhz": noise_loop.bandwidth_hz(loop["frequency_hz"], h) / 1e6,
            "loop_fit_peaking_db": noise_loop.peaking_db(h)}


def ramp_lag_ps(parameters, loop):
    """The fitted loop's steady lag behind the frequency ramp of the temperature ramp."""
    osc = parameters["oscillator"]
    per_cycle_c = (cases.RAMP_TO_C - cases.RAMP_FROM_C) / cases.SLOW_RAMP_CYCLES
    ramp = osc["temperature_per_c"] * osc["frequency_base_hz"] * per_cycle_c / cases.FREF_HZ
    return noise_loop.ramp_lag_periods(ramp, loop["fitted"]["rho"]) / osc["frequency_base_hz"] * 1e12


# ----------------------------------------------------------------------------
#  Run
# ----------------------------------------------------------------------------

def main():
    from model import run

    if sys.argv[1:] != ["model"]:
        raise ModelError("usage: knipl.py model")
    clock = Clock()
    setup = setup_from_environment()
    runner = decks.Runner(setup["folder"], setup["header"], setup["netlist"], setup["vdd"], setup["temp"])
    # The logic is built first, so that a missing simulator fails the run before the decks.
    started = clock.now()
    logic = run.build(setup["folder"])
    clock.part("logic_build", started)

    started = clock.now()
    parameters, measured = measure(setup, runner)
    (setup["folder"] / "parameters.json").write_text(json.dumps(parameters, indent=1))
    print_measurements(parameters)
    for name, seconds in runner.cpu_s.items():
        clock.parts[f"deck_{name}"] = seconds
    clock.part("deck_analysis", started + sum(runner.cpu_s.values()))

    started = clock.now()
    found, results = run.run(setup["folder"], parameters, cases.plan(setup["vdd"], setup["temp"]), logic)
    clock.part("cases", started)
    for name, value in found.items():
        report.figure(name, value)

    started = clock.now()
    frequency_hz, response, _ = run.tone_transfer(results)
    loop = noise_loop.fitted_loop(frequency_hz, response, LOOP_GRID_HZ, LOOP_FIT_MAX)
    estimate, curves = noise.estimate(measured, loop)
    (setup["folder"] / "noise.json").write_text(json.dumps(
        {"measured": measured, "figures": estimate, "loop": loop["fitted"],
         "curves": {name: np.asarray(value).tolist() for name, value in curves.items()}}, indent=1))
    report.figure("temperature_ramp_lag_ps", ramp_lag_ps(parameters, loop))
    for name, value in {**loop_figures(loop), **estimate}.items():
        report.figure(name, value)
    report.figure("isf_linearity_pct", 100 * measured["isf_linearity"])
    report.figure("reference_current_ma", measured["reference_current_a"] * 1e3)
    clock.part("estimate", started)

    for name, seconds in clock.parts.items():
        report.figure(f"cpu_{name}_s", seconds)
    report.figure("cpu_total_s", sum(clock.parts.values()))


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"knipl: {error}", file=sys.stderr)
        sys.exit(1)
