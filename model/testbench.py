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
from .ports import READ_CYCLE, LogicPorts, fcw_value

WORDS_AFTER_CKR_S = 1e-9
REGISTER_SETUP_S = 2e-9
FREF_HIGH_S = 0.5 / FREF_HZ

# The code registers load synchronously, so the banks are unknown until the first loop clock in reset.
# The model starts the oscillator at the centre codes.
POWER_UP_CODES = {"pvt": 16, "acq": 32, "cells": 8}


class Clock:
    """Simulator time against the case's own time, which starts at zero."""

    def __init__(self):
        self.base_fs = get_sim_time(unit="fs")

    def now(self):
        return (get_sim_time(unit="fs") - self.base_fs) * 1e-15

    async def until(self, time):
        target = self.base_fs + round(time * 1e15)
        now = get_sim_time(unit="fs")
        if target <= now:
            raise RuntimeError(f"the model asked to go back in time, to {time * 1e9:.6f} ns")
        await Timer(target - now, unit="fs")


class Divider32:
    """CKV/32 from the counter, toggled at the model's own edges up to each time that the bench moves to."""

    def __init__(self, ports, blocks, clock):
        self.ports, self.blocks, self.clock = ports, blocks, clock
        self.level = 0
        self.last = clock.now()
        self.edges = 0

    async def until(self, time):
        for edge in self.blocks.ckv32_edges(self.last, time):
            edge = float(edge)
            if edge <= self.last or edge >= time:
                continue
            await self.clock.until(edge)
            self.level ^= 1
            self.edges += 1
            self.ports.ckv32(self.level)
            self.last = edge
        await self.clock.until(time)
        self.last = time


def case_parameters(parameters, case):
    """The plant with a case's own changes: a tracking bank of another gain (cell_scale) or the TDC's zero
    moved (tdc_shift_s, later positive)."""
    oscillator = dict(parameters["oscillator"])
    oscillator["inverse_square_cell"] *= case.get("cell_scale", 1.0)
    tdc = dict(parameters["tdc"])
    for key in ("offset_rise_s", "offset_fall_s"):
        tdc[key] += case.get("tdc_shift_s", 0.0)
    return dict(parameters, oscillator=oscillator, tdc=tdc)


async def run_case(dut, parameters, case):
    parameters = case_parameters(parameters, case)
    ports = LogicPorts(dut)
    if ports.levels != parameters["tdc"]["levels"]:
        raise RuntimeError(f"the logic reads {ports.levels} TDC levels and the TDC has {parameters['tdc']['levels']}")
    await Timer(1, unit="ns")
    clock = Clock()
    ports.start(case["fcw"])
    await Timer(1, unit="ns")
    ports.reset()
    await Timer(1, unit="ns")
    environment = Environment(case)
    reference = Reference(case)
    codes = dict(POWER_UP_CODES)
    oscillator = Oscillator(parameters["oscillator"], environment, [codes[bank] for bank in BANKS])
    blocks = Blocks(parameters, oscillator, environment)
    divider = Divider32(ports, blocks, clock)
    code_delay = parameters["code_delays"]
    writes = {int(n): (int(address), int(data)) for n, address, data in case.get("writes", [])}
    for time in environment.breakpoints():
        if time > 0:
            oscillator.add(time, "env")

    log = {key: [] for key in ("n", "nominal", "fref", "ckr", "ckr_fall", "present", "phase_nominal",
                               "phase_fref", "pvt", "acq", "cells", "gear", "en", "locked", "logic_error",
                               "cap_rise", "cap_fall", "tdc_first", "reg_address", "reg_data", "ckv32_edges")}
    # inner signals for diagnosis, dotted paths below the logic, read with the codes
    probes = [path for path in os.environ.get("KNIPL_MODEL_PROBES", "").split(",") if path]
    for path in probes:
        log[f"probe.{path}"] = []

    release_s = None
    for n in range(case["cycles"]):
        nominal = reference.nominal(n)
        oscillator.add(nominal, "env")
        present = reference.present(n)
        fref = reference.edge(n)
        ckr = ckr_fall = np.nan
        count_rise = count_fall = -1
        first = -1
        address = data = -1
        if present:
            strobes = blocks.retime(fref)
            ckr = strobes["ckr"]

            # register port, set up ahead of the FREF edge
            await divider.until(fref - REGISTER_SETUP_S)
            address = writes[n][0] if n in writes else READ_CYCLE[n % len(READ_CYCLE)]
            if n in writes:
                ports.write(*writes[n])
            else:
                ports.address(address)
            await divider.until(fref)
            ports.fref(1)

            await divider.until(ckr)
            ports.ckr(1)
            code = blocks.tdc_code(fref)
            count_rise = blocks.count(strobes["cap_rise"])
            count_fall = blocks.count(strobes["cap_fall"])
            first = int(np.argmax(code[1:] > code[:-1])) + 1 if np.any(code[1:] > code[:-1]) else -1
            await divider.until(ckr + WORDS_AFTER_CKR_S)
            ports.words(code, count_rise, count_fall)
            if n == RESET_CYCLES:
                ports.release()
                release_s = ckr + WORDS_AFTER_CKR_S

            await divider.until(fref + FREF_HIGH_S)
            data = ports.read()
            ports.fref(0)
            ports.address(address)

            # the loop clock is the falling CKR edge, and the banks take its codes a driver delay later
            ckr_fall = blocks.ckr_fall(fref + FREF_HIGH_S)
            await divider.until(ckr_fall)
            ports.ckr(0)
            await ReadOnly()
            codes = ports.codes()
            status = ports.status()
            for path in probes:
                log[f"probe.{path}"].append(ports.probe(path))
            previous = oscillator.codes(ckr_fall)
            for bank in BANKS:
                if codes[bank] != previous[bank]:
                    oscillator.add(ckr_fall + code_delay[bank], bank, codes[bank])
        else:
            await divider.until(nominal + FREF_HIGH_S)
            status = {"gear": -1, "en": -1, "locked": -1, "logic_error": 0}
            codes = oscillator.codes(nominal)
            for path in probes:
                log[f"probe.{path}"].append(-1)

        log["n"].append(n)
        log["nominal"].append(nominal)
        log["fref"].append(fref if present else np.nan)
        log["ckr"].append(ckr)
        log["ckr_fall"].append(ckr_fall)
        log["present"].append(int(present))
        phase_nominal = blocks.ckv_phase(nominal)
        log["phase_nominal"].append(phase_nominal)
        log["phase_fref"].append(phase_nominal if fref == nominal else blocks.ckv_phase(fref))
        for bank in BANKS:
            log[bank].append(codes[bank])
        for key in ("gear", "en", "locked", "logic_error"):
            log[key].append(status[key])
        log["cap_rise"].append(count_rise)
        log["cap_fall"].append(count_fall)
        log["tdc_first"].append(first)
        log["reg_address"].append(address)
        log["reg_data"].append(data)
        log["ckv32_edges"].append(divider.edges)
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
