#!/usr/bin/env python3
# ============================================================================
#  knipl.py               Block measurements, then the loop model
# ============================================================================

import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import cases, fit, report  # noqa: E402
from model.waveform import ModelError, read_wrdata  # noqa: E402

KIT_CELLS = ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__inv_1"]
CKV_PERIOD_S = 1 / (20 * cases.FREF_HZ)
DVDD = 0.05
TDC_LEVELS = 88

# oscillator run: a lead for start-up, then one hold a setting, frequencies from the last part of each hold
LEAD_S = 20e-9
HOLD_S = 10e-9
MEASURE_S = 3e-9
DRIVER_EDGE_S = 25e-12

# TDC run: the tank stand-in settles before the conversion, and every level has moved by 1.9 ns (ss)
TDC_FIRST_S = 3e-9
TDC_READ_AFTER_S = 2.5e-9

RETIMER_FIRST_S = 4e-9
RETIMER_CONVERSIONS = 125
RETIMER_RAMP_S = 4e-12

COUNTER_FIRST_S = 1e-9


# ----------------------------------------------------------------------------
#  Running ngspice
# ----------------------------------------------------------------------------

def setup_from_environment():
    try:
        setup = {"folder": pathlib.Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
                 "netlist": os.environ["SIGNOFF_NETLIST"], "corner": os.environ["SIGNOFF_CORNER"],
                 "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as missing:
        raise ModelError(f"run under signoff: {missing} is not set") from None
    setup["folder"].mkdir(parents=True, exist_ok=True)
    return setup


def kit_cells():
    library = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = library.read_text()
    parts = []
    for cell in KIT_CELLS:
        match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
        if not match:
            raise ModelError(f"the kit has no {cell}")
        parts.append(match[0])
    return "\n\n".join(parts) + "\n"


def ngspice(setup, deck, name, parameters, files=None, temp=None):
    """Run a deck of benches/ in its own folder, with the corner's models and cells and the given parameters."""
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / deck, folder / deck)
    lines = [f".include {setup['header']}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".include {setup['netlist']}", ".include kit_cells.sp"]
    lines += [f".param {key} = {value:.9g}" for key, value in parameters.items()]
    (folder / "model_setup.sp").write_text("\n".join(lines) + "\n")
    (folder / "kit_cells.sp").write_text(kit_cells())
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.match(r"\s*(Error|ERROR|Fatal|error:)", line) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or bad:
        raise ModelError(f"ngspice run {name} failed (exit {done.returncode}): {bad[:2]}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return folder, seconds


# ----------------------------------------------------------------------------
#  Block measurements
# ----------------------------------------------------------------------------

def code_sources(schedule):
    """Driver inputs for each setting of the oscillator run, the complement of the code bit, 50 ps edges."""
    names = [f"pvt{bit}" for bit in range(5)] + [f"acq{bit}" for bit in range(6)] + [f"trk{bit}" for bit in range(16)]

    def level(setting, name):
        pvt, acq, cells, _ = setting
        if name.startswith("pvt"):
            bit = (pvt >> int(name[3:])) & 1
        elif name.startswith("acq"):
            bit = (acq >> int(name[3:])) & 1
        else:
            bit = int(int(name[3:]) < cells)
        return 1 - bit

    lines = []
    for name in names:
        points = [f"0 {{{level(schedule[0], name)}*vdd}}"]
        for index in range(1, len(schedule)):
            start = LEAD_S + (index - 1) * HOLD_S
            points += [f"{start:.6g} {{{level(schedule[index - 1], name)}*vdd}}",
                       f"{start + 2 * DRIVER_EDGE_S:.6g} {{{level(schedule[index], name)}*vdd}}"]
        lines.append(f"vl_{name} l_{name} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def measure_oscillator(setup):
    schedule = fit.settings_schedule()
    raised = [index for index, step in enumerate(schedule) if step[3]]
    parameters = {"lead": LEAD_S, "hold": HOLD_S, "settings": len(schedule), "dvdd": DVDD,
                  "push_time": LEAD_S + (raised[0] - 1) * HOLD_S}
    folder, seconds = ngspice(setup, "model_dco.sp", "dco", parameters, {"model_codes.sp": code_sources(schedule)})
    result = fit.oscillator(read_wrdata(folder / "dco.txt"), schedule, LEAD_S, HOLD_S, MEASURE_S, DVDD,
                            DRIVER_EDGE_S)
    return result, seconds


def other_temperature(temp):
    """The second temperature of the coefficient: the far end of the range from the corner's own."""
    return 125.0 if temp < 40 else -40.0


def measure_temperature(setup):
    schedule = fit.temperature_schedule()
    temp = other_temperature(setup["temp"])
    parameters = {"lead": LEAD_S, "hold": HOLD_S, "settings": len(schedule), "dvdd": 0.0, "push_time": 1.0}
    folder, seconds = ngspice(setup, "model_dco.sp", "dco_temperature", parameters,
                              {"model_codes.sp": code_sources(schedule)}, temp=temp)
    result = fit.temperature(read_wrdata(folder / "dco.txt"), schedule, LEAD_S, HOLD_S, MEASURE_S)
    result["temp"] = temp
    return result, seconds


def measure_tdc(setup):
    parameters = {"period": CKV_PERIOD_S, "first": TDC_FIRST_S, "read_after": TDC_READ_AFTER_S}
    folder, seconds = ngspice(setup, "model_tdc.sp", "tdc", parameters)
    return fit.tdc(read_wrdata(folder / "tdc.txt"), TDC_LEVELS, TDC_READ_AFTER_S), seconds


def measure_retimer(setup):
    parameters = {"period": CKV_PERIOD_S, "first": RETIMER_FIRST_S, "conversions": RETIMER_CONVERSIONS,
                  "fref_period": 4 * CKV_PERIOD_S + RETIMER_RAMP_S}
    folder, seconds = ngspice(setup, "model_retimer.sp", "retimer", parameters)
    return fit.retimer(read_wrdata(folder / "retimer.txt")), seconds


def measure_counter(setup):
    parameters = {"period": CKV_PERIOD_S, "first": COUNTER_FIRST_S}
    folder, seconds = ngspice(setup, "model_counter.sp", "counter", parameters)
    return fit.counter(read_wrdata(folder / "counter.txt")), seconds


def measure(setup):
    """Every block measurement at the corner, fitted into the model's parameters."""
    seconds = {}
    oscillator, seconds["dco"] = measure_oscillator(setup)
    warm, seconds["dco_temperature"] = measure_temperature(setup)
    tdc, seconds["tdc"] = measure_tdc(setup)
    retimer, seconds["retimer"] = measure_retimer(setup)
    counter, seconds["counter"] = measure_counter(setup)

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
                     "code_delays_s": [oscillator[f"{bank}_code_delay_s"] for bank in ("pvt", "acq", "trk")]},
    }
    return parameters, seconds


def print_measurements(parameters, seconds):
    osc, tdc, retimer = parameters["oscillator"], parameters["tdc"], parameters["retimer"]
    bits = osc["inverse_square_bits"]
    base = osc["frequency_base_hz"]
    # frequency drop of one code at the base codes, from d f = -f^3 / 2 * d(1/f^2)
    step = lambda coefficient: 0.5 * base ** 3 * coefficient  # noqa: E731
    report.figure("f_base_ghz", base / 1e9)
    report.figure("pvt_step_mhz", step(bits[0]) / 1e6)
    report.figure("acq_step_mhz", step(bits[5]) / 1e6)
    report.figure("trk_step_khz", step(osc["inverse_square_cell"]) / 1e3)
    report.figure("pushing_mhz_per_v", osc["pushing_per_v"] * base / 1e6)
    report.figure("temperature_ppm_per_c", osc["temperature_per_c"] * 1e6)
    report.figure("tdc_step_ps", tdc["step_s"] * 1e12)
    report.figure("tdc_offset_ps", tdc["offset_rise_s"] * 1e12)
    report.figure("retimer_decision_ps", retimer["decision_rise_s"] * 1e12)
    report.figure("retimer_decision_after_tdc_zero", (retimer["decision_rise_s"] - tdc["offset_rise_s"])
                  / retimer["period_s"])
    for bank, value in zip(("pvt", "acq", "trk"), parameters["measured"]["code_delays_s"]):
        report.figure(f"{bank}_code_delay_ns", value * 1e9)
    report.figure("count_delay_ps", parameters["counter"]["count_delay_s"] * 1e12)
    for name, value in seconds.items():
        report.figure(f"cpu_{name}_s", value)


# ----------------------------------------------------------------------------
#  Modes
# ----------------------------------------------------------------------------

def run_model(setup, parameters):
    from model import run
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    clock = time.process_time()
    figures = run.run(setup["folder"], parameters, cases.plan(setup["vdd"], setup["temp"]))
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        report.figure(name, value)
    report.figure("cpu_model_s", ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime
                  + time.process_time() - clock)


MODES = {"model": run_model}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise ModelError(f"usage: knipl.py {{{'|'.join(MODES)}}}")
    setup = setup_from_environment()
    parameters, seconds = measure(setup)
    (setup["folder"] / "parameters.json").write_text(json.dumps(parameters, indent=1))
    print_measurements(parameters, seconds)
    MODES[sys.argv[1]](setup, parameters)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"knipl: {error}", file=sys.stderr)
        sys.exit(1)
