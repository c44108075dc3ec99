# ============================================================================
#  testbench.py           cocotb loop: the RTL on the model's edges
# ============================================================================

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from .cases import FREF_HZ, RESET_CYCLES, Environment, Reference
from .edges import BANKS, Blocks, Oscillator
from .ports import LogicPorts, fcw_value

WORDS_AFTER_CKR_S = 1e-9


class Clock:
    """Simulator time against the case's own time, which starts at zero."""

    def __init__(self):
        self.base_fs = get_sim_time(unit="fs")

    async def until(self, time):
        target = self.base_fs + round(time * 1e15)
        now = get_sim_time(unit="fs")
        if target <= now:
            raise RuntimeError(f"the model asked to go back in time, to {time * 1e9:.6f} ns")
        await Timer(target - now, unit="fs")


async def run_case(dut, parameters, case):
    ports = LogicPorts(dut)
    clock = Clock()
    ports.start(case["fcw"])
    await Timer(1, unit="ns")
    environment = Environment(case)
    reference = Reference(case)
    codes = ports.codes()
    oscillator = Oscillator(parameters["oscillator"], environment, [codes[bank] for bank in BANKS])
    blocks = Blocks(parameters, oscillator, environment)
    code_delay = parameters["code_delays"]
    for time in environment.breakpoints():
        if time > 0:
            oscillator.add(time, "env")

    log = {key: [] for key in ("n", "nominal", "fref", "ckr", "present", "phase_nominal", "phase_fref",
                               "pvt", "acq", "cells", "gear", "en", "logic_error", "cap_rise", "cap_fall",
                               "tdc_first")}
    release_s = None
    for n in range(case["cycles"]):
        nominal = reference.nominal(n)
        oscillator.add(nominal, "env")
        present = reference.present(n)
        fref = reference.edge(n)
        ckr = np.nan
        count_rise = count_fall = -1
        first = -1
        if present:
            strobes = blocks.retime(fref)
            ckr = strobes["ckr"]
            await clock.until(ckr)
            ports.ckr(1)
            await ReadOnly()
            codes = ports.codes()
            status = ports.status()
            previous = oscillator.codes(ckr)
            for bank in BANKS:
                if codes[bank] != previous[bank]:
                    oscillator.add(ckr + code_delay[bank], bank, codes[bank])

            code = blocks.tdc_code(fref)
            count_rise = blocks.count(strobes["cap_rise"])
            count_fall = blocks.count(strobes["cap_fall"])
            first = int(np.argmax(code[1:] > code[:-1])) + 1 if np.any(code[1:] > code[:-1]) else -1
            await clock.until(ckr + WORDS_AFTER_CKR_S)
            ports.words(code, count_rise, count_fall)
            if n == RESET_CYCLES:
                ports.release()
                release_s = ckr + WORDS_AFTER_CKR_S
            await clock.until(blocks.ckr_fall(fref + 0.5 / FREF_HZ))
            ports.ckr(0)
        else:
            status = {"gear": -1, "en": -1, "logic_error": 0}
            codes = oscillator.codes(nominal)

        log["n"].append(n)
        log["nominal"].append(nominal)
        log["fref"].append(fref if present else np.nan)
        log["ckr"].append(ckr)
        log["present"].append(int(present))
        log["phase_nominal"].append(blocks.ckv_phase(nominal))
        log["phase_fref"].append(blocks.ckv_phase(fref))
        for bank in BANKS:
            log[bank].append(codes[bank])
        log["gear"].append(status["gear"])
        log["en"].append(status["en"])
        log["logic_error"].append(status["logic_error"])
        log["cap_rise"].append(count_rise)
        log["cap_fall"].append(count_fall)
        log["tdc_first"].append(first)
        oscillator.forget(nominal - 100e-9)

    if release_s is None:
        raise RuntimeError(f"case {case['name']} ended before reset was released")
    result = {key: np.asarray(value) for key, value in log.items()}
    result["release_s"] = np.asarray(release_s)
    # The logic holds the FCW to 16 fraction bits, and the edges' ideal phase must use that same value:
    # 20.01 is 20.0099945 there, which drifts 17 ps from the ideal line in 6000 cycles.
    result["fcw"] = np.asarray(fcw_value(case["fcw"]))
    result["event_s"] = np.asarray(case.get("event_s", np.nan))
    return result


@cocotb.test()
async def loop_cases(dut):
    """Every case of the plan, each from reset, into one results file."""
    with open(os.environ["KNIPL_MODEL_PLAN"]) as handle:
        plan = json.load(handle)
    arrays = {}
    for case in plan["cases"]:
        result = await run_case(dut, plan["parameters"], case)
        arrays.update({f"{case['name']}.{key}": value for key, value in result.items()})
        dut._log.info("case %s done", case["name"])
    np.savez(os.environ["KNIPL_MODEL_RESULTS"], **arrays)
